import numpy as np
import pytest

from cicselftest import d3tcheck, encoder

PERIOD = 976.5625e-9
TAP = 15
STEP_AT = 90
CYCLES = 157

# rst falls at the start of cycle 3 in the bench's waveforms
RELEASE_CYCLE = 3


def ideal_loop(stimulus, first, y1=0.0, y2=0.0, a1=0.2, a2=0.25, b2=0.1):
    """v of the delaying loop from cycle `first`, and alternating before it."""
    v = np.where(np.arange(len(stimulus)) % 2 == 0, 1.0, -1.0)
    for n in range(first, len(stimulus)):
        v[n] = 1.0 if y2 >= 0.0 else -1.0
        y1, y2 = y1 + a1 * (stimulus[n] - v[n]), y2 + a2 * y1 - b2 * v[n]
    return v


def write_record(path, dout, da, db, start=1e-6, vdd=1.8, points=40):
    """Clock high in the first half of each cycle, dout changing 20 ns after the rising edge,
    da and db 10 ns after the falling edge for the next cycle."""
    cycles = len(dout)
    first = start + 0.3 * PERIOD
    time = np.linspace(0, first + (cycles + 1) * PERIOD, (cycles + 2) * points)
    phase = ((time - first) % PERIOD) / PERIOD
    clock = np.where((time >= first) & (phase < 0.5), vdd, 0.0)

    def wave(bits, lag):
        index = np.clip(np.floor((time - first - lag) / PERIOD).astype(int), 0, cycles - 1)
        return np.where(np.asarray(bits)[index] > 0, vdd, 0.0)

    waves = [clock, wave(dout, 20e-9), wave(da, -0.5 * PERIOD + 10e-9), wave(db, -0.5 * PERIOD + 10e-9)]
    rows = [" ".join(f"{t:.9e} {w[i]:.6e}" for w in waves) for i, t in enumerate(time)]
    path.write_text("\n".join(rows) + "\n")


@pytest.fixture(scope="module")
def pattern():
    return encoder.to_levels(encoder.encode_step(0.5, STEP_AT).bits)


def stimulus(pattern, shift=0, tap=TAP):
    cycles = np.arange(CYCLES) + d3tcheck.FIRST_INDEX + shift
    return pattern[cycles % encoder.BITS], pattern[(cycles - tap) % encoder.BITS]


def run(tmp_path, capsys, dout, da, db, pattern):
    record = tmp_path / "d3t.txt"
    stored = tmp_path / "step.mem"
    write_record(record, dout, da, db)
    encoder.write_bits(stored, (pattern + 1) / 2)
    status = d3tcheck.main(["--record", str(record), "--pattern", str(stored), "--tap", str(TAP)])
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines())
    return status, {name: float(value) for name, value in figures.items()}


# pattern

def test_step_pattern(pattern):
    assert pattern.shape == (encoder.BITS,)
    assert np.mean(pattern[STEP_AT - 64 : STEP_AT]) == pytest.approx(0.5, abs=0.04)
    assert np.mean(pattern[STEP_AT : STEP_AT + 64]) == pytest.approx(-0.5, abs=0.04)
    assert np.mean(pattern) == pytest.approx(0.0, abs=1.0 / encoder.BITS)


def test_step_command_line(tmp_path, capsys):
    out = tmp_path / "step.mem"
    assert encoder.main(["step", "0.5", "--at", str(STEP_AT), "--out", str(out)]) == 0
    assert "low_mean_fs = -0.500000" in capsys.readouterr().out
    np.testing.assert_array_equal(d3tcheck.read_pattern(out), encoder.to_levels(encoder.encode_step(0.5, STEP_AT).bits))
    for argv in (["step", "0.5", "--at", "1024"], ["step", "1.5", "--at", "90"]):
        with pytest.raises(SystemExit):
            encoder.main(argv + ["--out", str(out)])


def test_ideal_loop_sees_the_tap(pattern):
    da, db = stimulus(pattern)
    with_tap = ideal_loop((da + db) / 2, RELEASE_CYCLE)
    without = ideal_loop(da, RELEASE_CYCLE)
    assert d3tcheck.sinc2_mean(with_tap, 28, 128) == pytest.approx(0.103, abs=0.003)
    assert d3tcheck.sinc2_mean(without, 28, 128) == pytest.approx(0.0, abs=0.003)


# known answers

def test_ideal_loop_matches_expected(tmp_path, capsys, pattern):
    da, db = stimulus(pattern)
    dout = ideal_loop((da + db) / 2, RELEASE_CYCLE)
    status, figures = run(tmp_path, capsys, dout, da, db, pattern)
    assert status == 0
    assert figures["sequence_errors"] == 0
    assert figures["expect_fs"] == pytest.approx(0.103, abs=0.003)
    assert figures["mean_fs"] == pytest.approx(figures["expect_fs"], abs=0.001)
    assert figures["error_pct_fs"] < 0.1


@pytest.mark.parametrize("start", [(0.3, -0.2), (-0.25, 0.15), (0.1, 0.3)])
def test_start_state_stays_under_the_row(pattern, start):
    da, db = stimulus(pattern)
    dout = ideal_loop((da + db) / 2, RELEASE_CYCLE, *start)
    assert abs(d3tcheck.sinc2_mean(dout, 28, 128) - d3tcheck.expected_mean(da, db, 28, 128)) < 0.005


@pytest.mark.parametrize("delay", [1, 3])
def test_delay_off_by_one_is_caught(pattern, delay):
    da, db = stimulus(pattern)
    dout = ideal_loop((da + db) / 2, RELEASE_CYCLE)
    mean = d3tcheck.sinc2_mean(dout, 28, 128)
    assert abs(mean - d3tcheck.expected_mean(da, db, 28, 128, delay)) > 0.01


def test_swapped_sign_is_caught(tmp_path, capsys, pattern):
    da, db = stimulus(pattern)
    status, figures = run(tmp_path, capsys, -ideal_loop((da + db) / 2, RELEASE_CYCLE), da, db, pattern)
    assert status == 0
    assert figures["mean_fs"] == pytest.approx(-0.103, abs=0.003)
    assert figures["error_pct_fs"] > 15


def test_half_b_from_da_fails_the_row(tmp_path, capsys, pattern):
    da, db = stimulus(pattern)
    status, figures = run(tmp_path, capsys, ideal_loop(da, RELEASE_CYCLE), da, db, pattern)
    assert status == 0
    assert figures["sequence_errors"] == 0
    assert figures["error_pct_fs"] > 9


# sequence

def test_db_equal_to_da_is_a_sequence_error(tmp_path, capsys, pattern):
    da, _ = stimulus(pattern)
    status, figures = run(tmp_path, capsys, ideal_loop(da, RELEASE_CYCLE), da, da, pattern)
    assert status == 0
    assert figures["sequence_errors"] > 20


@pytest.mark.parametrize("shift", [1, -1])
def test_da_shifted_by_one_is_a_sequence_error(tmp_path, capsys, pattern, shift):
    da, db = stimulus(pattern, shift)
    status, figures = run(tmp_path, capsys, ideal_loop((da + db) / 2, RELEASE_CYCLE), da, db, pattern)
    assert status == 0
    assert figures["sequence_errors"] > 20


def test_wrong_tap_is_a_sequence_error(pattern):
    da, db = stimulus(pattern, tap=TAP - 1)
    assert d3tcheck.sequence_errors(da, db, pattern, TAP, 12, 156) > 10


def test_one_wrong_cycle_counts_once(pattern):
    da, db = stimulus(pattern)
    da[60] = -da[60]
    assert d3tcheck.sequence_errors(da, db, pattern, TAP, 12, 156) == 1
    da[5] = -da[5]
    assert d3tcheck.sequence_errors(da, db, pattern, TAP, 12, 156) == 1


# records that decide nothing

def fails(capsys, argv, message):
    assert d3tcheck.main(argv) == 1
    captured = capsys.readouterr()
    assert "sequence_errors" not in captured.out
    assert message in captured.err


def test_missing_and_garbled_records_fail(tmp_path, capsys, pattern):
    stored = tmp_path / "step.mem"
    encoder.write_bits(stored, (pattern + 1) / 2)
    common = ["--pattern", str(stored), "--tap", str(TAP)]
    fails(capsys, ["--record", str(tmp_path / "none.txt")] + common, "no such record")

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0 0 0 0 0 0 0\n1e-9 nope 1e-9 0 1e-9 0 1e-9 0\n")
    fails(capsys, ["--record", str(garbled)] + common, "not a number")

    two_waves = tmp_path / "two.txt"
    two_waves.write_text("0 0 0 0\n1e-9 1.8 1e-9 0\n")
    fails(capsys, ["--record", str(two_waves)] + common, "expected 8 columns")


def test_short_or_flat_records_fail(tmp_path, capsys, pattern):
    da, db = stimulus(pattern)
    dout = ideal_loop((da + db) / 2, RELEASE_CYCLE)
    stored = tmp_path / "step.mem"
    encoder.write_bits(stored, (pattern + 1) / 2)
    common = ["--pattern", str(stored), "--tap", str(TAP)]

    short = tmp_path / "short.txt"
    write_record(short, dout[:120], da[:120], db[:120])
    fails(capsys, ["--record", str(short)] + common, "cycles")

    flat = tmp_path / "flat.txt"
    flat.write_text("".join(f"{t:e} 0 {t:e} 0 {t:e} 1.8 {t:e} 0\n" for t in np.linspace(0, 2e-4, 500)))
    fails(capsys, ["--record", str(flat)] + common, "clock swing")


def test_undecided_stimulus_level_fails(tmp_path, capsys, pattern):
    da, db = stimulus(pattern)
    record = tmp_path / "d3t.txt"
    write_record(record, ideal_loop((da + db) / 2, RELEASE_CYCLE), da, db)
    rows = [line.split() for line in record.read_text().splitlines()]
    for row in rows:
        row[5] = "0.9"
    record.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    stored = tmp_path / "step.mem"
    encoder.write_bits(stored, (pattern + 1) / 2)
    fails(capsys, ["--record", str(record), "--pattern", str(stored), "--tap", str(TAP)], "neither low nor high")


def test_bad_pattern_fails(tmp_path, capsys, pattern):
    da, db = stimulus(pattern)
    record = tmp_path / "d3t.txt"
    write_record(record, ideal_loop((da + db) / 2, RELEASE_CYCLE), da, db)
    short = tmp_path / "short.mem"
    short.write_text("1\n0\n" * 100)
    fails(capsys, ["--record", str(record), "--pattern", str(short), "--tap", str(TAP)], "register holds 1024")
    wrong = tmp_path / "wrong.mem"
    wrong.write_text("1\n2\n" * 512)
    fails(capsys, ["--record", str(record), "--pattern", str(wrong), "--tap", str(TAP)], "not 0 or 1")
    fails(capsys, ["--record", str(record), "--pattern", str(tmp_path / "none.mem"), "--tap", str(TAP)],
          "no such pattern")

import shutil
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

from cicselftest import sinebench, sinefit

sys.path.insert(0, str(Path(__file__).parent))
import test_characterise  # noqa: E402
import test_tracking  # noqa: E402
from test_modelbench import bench, figures, use  # noqa: E402,F401

PERIOD = sinebench.PERIOD_S
NS = 1e-9
CASES = Path(__file__).parent / "cases"
FIRST = 5
LIMIT, TRACK_RECORD = test_tracking.track_limit()

# points of each cycle, from the start of the clock's rising ramp; every edge lies
# between two neighbouring points
OFFSETS = np.array([0, 2, 3, 4, 20, 21, 0.5 * PERIOD / NS - 1, 0.5 * PERIOD / NS, 0.5 * PERIOD / NS + 2,
                    0.5 * PERIOD / NS + 3, 0.5 * PERIOD / NS + 4, 0.5 * PERIOD / NS + 9,
                    0.5 * PERIOD / NS + 10, PERIOD / NS - 6, PERIOD / NS - 5, PERIOD / NS - 3,
                    PERIOD / NS - 2, PERIOD / NS - 1]) * NS
P1D_FALL = 0.5 * PERIOD + 3.5 * NS


def cycle_start(cycle):
    """Cycle 0 is the first whose clock rises after the enable at 1 us."""
    return 0.25 * PERIOD + (np.asarray(cycle) + 1) * PERIOD


def applied(sine, cycles):
    start = cycle_start(sine.skip)
    return sine.amplitude_fs * np.sin(2.0 * np.pi * sine.frequency_hz * (cycle_start(cycles) + P1D_FALL - start)
                                      + sine.phase_rad)


def loop_bits(sine, late=0):
    """Bits of the plan's loop from cycle FIRST, with dout `late` cycles behind the loop."""
    cycles = np.arange(FIRST, sine.skip + sine.record)
    bits = sinebench.ideal_loop(applied(sine, cycles))
    return np.concatenate([-np.ones(late), bits])[: len(cycles)]


def write_records(folder, sine, bits, reset_cycles=3, stray=None, skipped_fall=None):
    cycles = sine.skip + sine.record + 2
    starts = 0.25 * PERIOD + np.arange(cycles + 1) * PERIOD
    time = np.concatenate([[0.0, 1e-6, 1.002e-6], (starts[:, None] + OFFSETS[None, :]).ravel()])
    time = np.unique(time)
    position = time - 0.25 * PERIOD
    index = np.floor(position / PERIOD).astype(int)
    offset = position - index * PERIOD
    cycle = index - 1

    def high(start, end):
        return (offset >= start - 1e-12) & (offset <= end + 1e-12)

    half = 0.5 * PERIOD
    running = cycle >= 2
    clk = high(2 * NS, half) & (position >= 0)
    p1 = high(4 * NS, half - NS) & running
    p1d = high(4 * NS, half + 3 * NS) & running
    if skipped_fall is not None:
        p1d |= (cycle == skipped_fall) | ((cycle == skipped_fall + 1) & (offset < 4 * NS))
    p2 = high(half + 10 * NS, PERIOD - 6 * NS) & running
    p2d = high(half + 10 * NS, PERIOD - 2 * NS) & running
    en = time >= 1.002e-6
    release = 1 + reset_cycles
    rst = (cycle < release) | ((cycle == release) & high(0, PERIOD - 3 * NS))
    if stray is not None:
        rst |= (cycle == stray) & high(21 * NS, half)

    # dout changes 21 ns into the cycle, and is low before the loop runs
    dout_cycle = np.where(offset >= 21 * NS, cycle, cycle - 1)
    level = np.zeros(len(time))
    valid = (dout_cycle >= FIRST) & (dout_cycle - FIRST < len(bits))
    level[valid] = bits[dout_cycle[valid] - FIRST] > 0

    def columns(*waves):
        return np.column_stack([column for wave in waves for column in (time, 1.8 * np.asarray(wave, float))])

    np.savetxt(folder / "dout.txt", columns(clk, level), fmt="%.12e")
    np.savetxt(folder / "phases.txt", columns(en, rst, p1, p2, p1d, p2d), fmt="%.12e")


def fake_simulator(tmp_path, sine, bits=None, printed=None, **record):
    """An ngspice stand-in that writes what a run of each deck would write."""
    records = tmp_path / "records"
    records.mkdir()
    write_records(records, sine, loop_bits(sine) if bits is None else bits, **record)
    test_characterise.write_noise(records / "model_noise.txt")
    test_characterise.write_transient(records / "model_tran.txt")
    values = {"sine_hz": sine.frequency_hz, "sine_amplitude_fs": sine.amplitude_fs,
              "sine_phase_rad": sine.phase_rad, "record_start_s": cycle_start(sine.skip)}
    values.update(printed or {})
    lines = "\\n".join(f"{name} = {value:.6g}" for name, value in values.items())
    script = tmp_path / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text(
        "#!/bin/sh\n"
        'case "$2" in\n'
        f"sine.sp) cp {records}/dout.txt {records}/phases.txt .; printf '{lines}\\n' ;;\n"
        f"model_ac.sp) cp {records}/model_noise.txt .; printf '{test_characterise.loop_text()}' ;;\n"
        f"model_tran.sp) cp {records}/model_tran.txt . ;;\n"
        "*) exit 3 ;;\n"
        "esac\n"
    )
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return script.parent


# the deck

def test_deck_takes_every_sine_value(bench):
    sine = sinebench.sndr_sine(2048)
    path = sinebench.write_sine_deck(bench / "run", bench / "header.spice", bench / "cells.spice", sine)
    lines = path.read_text().splitlines()
    assert lines[2] == f".include {bench / 'cells.spice'}"
    assert lines[3:8] == [".param amp=0.6309573444801932", ".param periods=2", ".param phase=0",
                          ".param skip=70", ".param record=2048"]
    assert any(line.startswith("vinp inp_src 0 sin(0.9 {0.4*amp}") for line in lines)
    assert any(line.startswith("vinn inn_src 0 sin(0.9 {-0.4*amp}") for line in lines)


def test_sines_of_both_benches():
    sine = sinebench.sndr_sine(2048)
    assert sine.frequency_hz == pytest.approx(1000.0)
    assert sine.periods == 2
    track = sinebench.track_sine(TRACK_RECORD)
    assert track.frequency_hz == pytest.approx(2500.0)
    assert 20.0 * np.log10(track.amplitude_fs) == pytest.approx(-6.0)
    cycles = np.arange(track.skip, track.skip + track.record)
    peak = cycles[np.argmax(applied(track, cycles))]
    assert abs(peak - (track.skip + track.record / 2)) <= 1


# whole runs on the plan's loop

def test_sine_bench_reads_the_loop_and_the_model(bench, monkeypatch, capsys):
    sine = sinebench.sndr_sine(2048)
    use(monkeypatch, fake_simulator(bench, sine))
    assert sinebench.main(["sine", "--record", "2048"]) == 0
    values = figures(capsys)
    assert values["reset_cycles"] == 3
    assert values["first_running_cycle"] == FIRST
    assert values["input_sample_ns"] == pytest.approx((P1D_FALL - NS) / NS, abs=0.05)
    assert values["track_error_max_pct_fs"] == pytest.approx(values["ideal_track_error_max_pct_fs"], abs=0.03)
    expected = sinefit.short_measurement(loop_bits(sine)[sine.skip - FIRST:], sine.periods)
    assert values["sndr_db"] == pytest.approx(expected.sndr_db, abs=1e-3)
    assert values["hd3_dbc"] == pytest.approx(expected.hd3_dbc, abs=0.01)
    assert values["amplitude_fs"] == pytest.approx(sine.amplitude_fs, rel=0.01)
    assert values["ideal_sndr_db"] == pytest.approx(values["sndr_db"], abs=3.0)
    seeds = [values[f"model_sndr_seed{seed}_db"] for seed in sinebench.MODEL_SEEDS]
    assert len(set(seeds)) == len(seeds)
    assert values["model_sndr_min_db"] == min(seeds)
    assert values["model_sndr_max_db"] == max(seeds)
    assert values["model_sndr_mean_db"] == pytest.approx(np.mean(seeds), abs=2e-3)
    assert values["sndr_model_delta_db"] == pytest.approx(values["sndr_db"] - values["model_sndr_mean_db"], abs=2e-3)
    assert "param_a1" in values


def test_track_bench_reads_the_loop(bench, monkeypatch, capsys):
    sine = sinebench.track_sine(TRACK_RECORD)
    use(monkeypatch, fake_simulator(bench, sine))
    assert sinebench.main(["track", "--record", str(TRACK_RECORD)]) == 0
    values = figures(capsys)
    assert values["track_windows"] == TRACK_RECORD - 127
    assert values["track_error_max_pct_fs"] < 0.6 * LIMIT
    assert values["track_error_max_pct_fs"] == pytest.approx(values["ideal_track_error_max_pct_fs"], abs=0.03)


def test_dout_a_cycle_late_exceeds_the_limit(bench, monkeypatch, capsys):
    sine = sinebench.track_sine(TRACK_RECORD)
    use(monkeypatch, fake_simulator(bench, sine, bits=loop_bits(sine, late=1)))
    assert sinebench.main(["track", "--record", str(TRACK_RECORD)]) == 0
    assert figures(capsys)["track_error_max_pct_fs"] > LIMIT


def test_inverted_bitstream_fails(bench, monkeypatch, capsys):
    sine = sinebench.sndr_sine(2048)
    use(monkeypatch, fake_simulator(bench, sine, bits=-loop_bits(sine)))
    assert sinebench.main(["sine", "--record", "2048"]) == 1
    assert "starts at" in capsys.readouterr().err


def test_short_record_prints_what_it_can_and_fails(bench, monkeypatch, capsys):
    sine = sinebench.sndr_sine(130)
    use(monkeypatch, fake_simulator(bench, sine))
    assert sinebench.main(["sine", "--record", "130"]) == 1
    captured = capsys.readouterr()
    assert "2048" in captured.err
    assert "track_error_max_pct_fs = " in captured.out
    assert "model_track_error_max_pct_fs = " in captured.out
    assert "sndr_db" not in captured.out


# runs that are not one conversion, or not this sine

def test_stray_reset_fails(bench, monkeypatch, capsys):
    sine = sinebench.track_sine(TRACK_RECORD)
    use(monkeypatch, fake_simulator(bench, sine, stray=200))
    assert sinebench.main(["track", "--record", str(TRACK_RECORD)]) == 1
    assert "rst rose again 1 times after the reset, first in cycle 200" in capsys.readouterr().err


def test_wrong_reset_length_fails(bench, monkeypatch, capsys):
    sine = sinebench.track_sine(TRACK_RECORD)
    use(monkeypatch, fake_simulator(bench, sine, reset_cycles=2))
    assert sinebench.main(["track", "--record", str(TRACK_RECORD)]) == 1
    assert "not 3" in capsys.readouterr().err


def test_missing_sampling_edge_fails(bench, monkeypatch, capsys):
    sine = sinebench.track_sine(TRACK_RECORD)
    use(monkeypatch, fake_simulator(bench, sine, skipped_fall=100))
    assert sinebench.main(["track", "--record", str(TRACK_RECORD)]) == 1
    assert "cycle 100 holds 0 falls of p1d" in capsys.readouterr().err


def test_deck_that_ignores_the_amplitude_fails(bench, monkeypatch, capsys):
    sine = sinebench.track_sine(TRACK_RECORD)
    use(monkeypatch, fake_simulator(bench, sine, printed={"sine_amplitude_fs": 0.5}))
    assert sinebench.main(["track", "--record", str(TRACK_RECORD)]) == 1
    assert "sine_amplitude_fs" in capsys.readouterr().err


def test_missing_and_garbled_records_fail(bench, monkeypatch, capsys):
    sine = sinebench.track_sine(TRACK_RECORD)
    folder = fake_simulator(bench, sine)
    use(monkeypatch, folder)
    records = bench / "records"
    (records / "phases.txt").unlink()
    assert sinebench.main(["track", "--record", str(TRACK_RECORD)]) == 1
    assert "phases.txt: no such record" in capsys.readouterr().err
    shutil.copy(CASES / "sine_phases_garbled.txt", records / "phases.txt")
    assert sinebench.main(["track", "--record", str(TRACK_RECORD)]) == 1
    assert "not a number row" in capsys.readouterr().err


def test_run_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sinebench.main(["track", "--record", "280"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err

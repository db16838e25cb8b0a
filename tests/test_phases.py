import numpy as np
import pytest

from cicselftest import phases

PERIOD = 976.5625e-9
START = 1e-6
EDGE = 0.5e-9


def pulse_train(time, starts, width):
    wave = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - start) / EDGE, 0, 1)
        fall = np.clip((time - start - width) / EDGE, 0, 1)
        wave = np.maximum(wave, rise - fall)
    return 1.8 * wave


def write_record(path, reset_cycles=3, gap12=6e-9, gap21=6e-9, delay1=4e-9, delay2=4e-9, cycles=12, odd_gap=None,
                 stray=(), hold=False):
    time = np.arange(0, START + (cycles + 3) * PERIOD, 0.25e-9)
    first = START + 2 * PERIOD + 0.25 * PERIOD
    p1_starts = first + PERIOD * np.arange(cycles)
    p2_starts = []
    p1_widths = []
    for index, start in enumerate(p1_starts):
        gap = odd_gap if (odd_gap is not None and index == cycles - 2) else gap12
        p1_width = 0.5 * PERIOD - gap
        p2_starts.append(start + p1_width + gap21 + EDGE)
        p1_widths.append(p1_width)
    p2_width = PERIOD - p1_widths[0] - gap21 - gap12 - 2 * EDGE
    p1 = sum(pulse_train(time, [start], width) for start, width in zip(p1_starts, p1_widths))
    p2 = pulse_train(time, p2_starts, p2_width)
    p1d = sum(pulse_train(time, [start], width + delay1) for start, width in zip(p1_starts, p1_widths))
    p2d = pulse_train(time, p2_starts, p2_width + delay2)
    en = 1.8 * np.clip((time - START) / EDGE, 0, 1)
    release = p1_starts[reset_cycles] - 1e-9
    rst = 1.8 * (time < release)
    for cycle, length in stray:
        again = p1_starts[reset_cycles + cycle] - 1e-9
        rst = np.maximum(rst, 1.8 * ((time >= again) & (time < again + length * PERIOD)))
    columns = [en, rst, p2] if hold else [en, rst, p1, p2, p1d, p2d]
    with open(path, "w") as handle:
        for row in zip(time, *columns):
            handle.write(" ".join(f"{row[0]:.9e} {value:.6e}" for value in row[1:]) + "\n")


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_known_timing(tmp_path, capsys):
    record = tmp_path / "phases.txt"
    write_record(record, gap12=6e-9, gap21=7e-9, delay1=3.5e-9, delay2=4.5e-9)
    assert phases.main(["--record", str(record)]) == 0
    values = figures(capsys)
    assert values["reset_cycles"] == 3
    assert values["gap_min_ns"] == pytest.approx(6.0, abs=0.6)
    assert values["gap_max_ns"] == pytest.approx(7.0, abs=0.6)
    assert values["delayed_fall_min_ns"] == pytest.approx(3.5, abs=0.3)
    assert values["delayed_fall_max_ns"] == pytest.approx(4.5, abs=0.3)


@pytest.mark.parametrize("cycles", [1, 2, 4])
def test_reset_length_is_counted(tmp_path, capsys, cycles):
    record = tmp_path / "phases.txt"
    write_record(record, reset_cycles=cycles)
    assert phases.main(["--record", str(record)]) == 0
    assert figures(capsys)["reset_cycles"] == cycles


@pytest.mark.parametrize("gaps", [(5e-9, 9e-9), (9e-9, 5e-9)])
def test_worst_gap_in_either_direction(tmp_path, capsys, gaps):
    record = tmp_path / "phases.txt"
    write_record(record, gap12=gaps[0], gap21=gaps[1])
    assert phases.main(["--record", str(record)]) == 0
    values = figures(capsys)
    assert values["gap_min_ns"] == pytest.approx(5.0, abs=0.6)
    assert values["gap_max_ns"] == pytest.approx(9.0, abs=0.6)


def test_one_short_gap_sets_the_minimum(tmp_path, capsys):
    record = tmp_path / "phases.txt"
    write_record(record, gap12=7e-9, gap21=7e-9, odd_gap=2.5e-9)
    assert phases.main(["--record", str(record)]) == 0
    assert figures(capsys)["gap_min_ns"] == pytest.approx(2.5, abs=0.6)


def test_reset_that_never_falls_fails(tmp_path, capsys):
    record = tmp_path / "phases.txt"
    write_record(record, reset_cycles=11)
    assert phases.main(["--record", str(record)]) == 1


def test_missing_and_garbled_record_fail(tmp_path):
    assert phases.main(["--record", str(tmp_path / "none.txt")]) == 1
    garbled = tmp_path / "phases.txt"
    garbled.write_text("0 1 0 1\n")
    assert phases.main(["--record", str(garbled)]) == 1


@pytest.mark.parametrize("cycles, status", [(3, 0), (2, 1), (4, 1)])
def test_required_reset_length(tmp_path, capsys, cycles, status):
    record = tmp_path / "phases.txt"
    write_record(record, reset_cycles=cycles)
    assert phases.main(["--record", str(record), "--reset-cycles", "3"]) == status
    assert ("reset_cycles" in capsys.readouterr().out) == (status == 0)


def test_no_stray_reset(tmp_path, capsys):
    record = tmp_path / "phases.txt"
    write_record(record)
    assert phases.main(["--record", str(record)]) == 0
    assert figures(capsys)["rst_pulses"] == 0


def test_stray_resets_are_counted(tmp_path, capsys):
    record = tmp_path / "phases.txt"
    write_record(record, stray=[(2, 1), (5, 2)])
    assert phases.main(["--record", str(record)]) == 0
    values = figures(capsys)
    assert values["reset_cycles"] == 3
    assert values["rst_pulses"] == 2


@pytest.mark.parametrize("stray, pulses", [((), 0), (((1, 1),), 1), (((1, 1), (4, 1), (6, 2)), 3)])
def test_hold_record(tmp_path, capsys, stray, pulses):
    record = tmp_path / "hold.txt"
    write_record(record, stray=stray, hold=True)
    assert phases.main(["--record", str(record), "--hold", "--reset-cycles", "3", "--min-cycles", "8"]) == 0
    values = figures(capsys)
    assert values["rst_pulses"] == pulses
    assert values["cycles_after_release"] == 9


def test_hold_record_too_short_fails(tmp_path):
    record = tmp_path / "hold.txt"
    write_record(record, hold=True)
    assert phases.main(["--record", str(record), "--hold", "--min-cycles", "8192"]) == 1


def test_hold_record_with_full_columns_fails(tmp_path):
    record = tmp_path / "phases.txt"
    write_record(record)
    assert phases.main(["--record", str(record), "--hold"]) == 1

import hashlib
import sys
from pathlib import Path

import numpy as np
import pytest

from cicselftest import encoder, modelbench, testprogram
from cicselftest.encoder import BITS
from cicselftest.model import Parameters
from cicselftest.testprogram import Level, Pattern, ProgramError

sys.path.insert(0, str(Path(__file__).parent))
from test_model import ideal  # noqa: E402


def pattern(seed, phase=0.5):
    bits = np.random.default_rng(seed).integers(0, 2, BITS).astype(np.uint8)
    return Pattern(bits=bits, phase_rad=phase)


def program(tap=3):
    return [Level(level_dbfs=float(level), tap=tap,
                  patterns=tuple(pattern(10 * k + j) for j in range(testprogram.PATTERNS)))
            for k, level in enumerate(testprogram.LEVELS_DBFS)]


# file

def test_hex_digits_hold_bit_zero_first():
    bits = np.zeros(BITS, dtype=np.uint8)
    bits[0] = 1
    bits[7] = 1
    text = testprogram.to_hex(bits)
    assert text.startswith("81")
    assert np.array_equal(testprogram.from_hex(text), bits)


def test_program_round_trip(tmp_path):
    path = tmp_path / "program.txt"
    path.write_text(testprogram.format_program(program(tap=5)))
    read = testprogram.read(path)
    assert [level.tap for level in read] == [5] * len(testprogram.LEVELS_DBFS)
    for written, back in zip(program(tap=5), read):
        assert back.level_dbfs == written.level_dbfs
        for first, second in zip(written.patterns, back.patterns):
            assert np.array_equal(first.bits, second.bits)
            assert second.phase_rad == pytest.approx(first.phase_rad, abs=1e-9)


def test_missing_program_fails(tmp_path):
    with pytest.raises(ProgramError, match="cannot read"):
        testprogram.read(tmp_path / "none.txt")


@pytest.mark.parametrize("damage", ["short pattern", "bad tap", "missing level", "extra pattern", "two taps"])
def test_garbled_program_fails(tmp_path, damage):
    lines = testprogram.format_program(program()).splitlines(keepends=True)
    body = [line for line in lines if not line.startswith("#")]
    if damage == "short pattern":
        body[0] = body[0][:-10] + "\n"
    elif damage == "bad tap":
        body[0] = body[0].replace(" 3 ", " 16 ", 1)
    elif damage == "missing level":
        body = body[testprogram.PATTERNS:]
    elif damage == "extra pattern":
        body.append(body[0])
    else:
        body[0] = body[0].replace(" 3 ", " 4 ", 1)
    path = tmp_path / "program.txt"
    path.write_text("".join(body))
    with pytest.raises(ProgramError):
        testprogram.read(path)


def test_committed_program_is_the_generators():
    committed = testprogram.read()
    level = testprogram.generate_level(-6.0)
    stored = committed[-1]
    assert stored.level_dbfs == -6.0
    assert stored.tap == level.tap
    for first, second in zip(level.patterns, stored.patterns):
        assert np.array_equal(first.bits, second.bits)
        assert second.phase_rad == pytest.approx(first.phase_rad, abs=1e-9)


# tap rule

@pytest.mark.parametrize("frequency, inside", [(0.1, True), (0.15, True), (0.3, False), (0.45, False)])
def test_band_power_of_a_tone(frequency, inside):
    n = np.arange(BITS)
    cycles = round(frequency * BITS)
    error = 0.2 * np.sin(2.0 * np.pi * cycles * n / BITS)
    expected = 0.02 if inside else 0.0
    assert testprogram.band_power(error) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_tap_with_least_band_power_is_chosen(monkeypatch, order):
    powers = {tap: 1.0 + order * 0.01 * tap for tap in testprogram.TAPS}
    monkeypatch.setattr(testprogram, "harmful_power", lambda p, a, tap: powers[tap])
    monkeypatch.setattr(testprogram, "ideal_swing", lambda patterns, tap: 0.5)
    expected = min(powers, key=powers.get)
    assert testprogram.choose_tap((pattern(1),), 0.5) == expected


def test_tap_past_the_swing_limit_is_passed_over(monkeypatch):
    monkeypatch.setattr(testprogram, "harmful_power", lambda p, a, tap: float(tap))
    monkeypatch.setattr(testprogram, "ideal_swing", lambda patterns, tap: 0.9 if tap == 1 else 0.5)
    assert testprogram.choose_tap((pattern(1),), 0.5) == 2


def test_no_tap_within_the_swing_limit_fails(monkeypatch):
    monkeypatch.setattr(testprogram, "ideal_swing", lambda patterns, tap: 0.9)
    with pytest.raises(ProgramError, match="no tap"):
        testprogram.choose_tap((pattern(1),), 0.5)


def test_ideal_swing_of_a_still_and_a_full_scale_input():
    alternating = Pattern(bits=(np.arange(BITS) % 2).astype(np.uint8), phase_rad=0.0)
    square = Pattern(bits=((np.arange(BITS) // 64) % 2).astype(np.uint8), phase_rad=0.0)
    # tap 1 cancels alternating bits, so the loop idles; a full-scale square wave of 64
    # cycles a half overloads the 1-bit loop
    assert testprogram.ideal_swing((alternating,), 1) < 0.5
    assert testprogram.ideal_swing((square,), 1) > 2.0
    assert testprogram.ideal_swing((alternating, square), 1) > 2.0


# the bench reads the program and nothing else

def test_analog_reference_changes_no_d3t_reading(tmp_path, monkeypatch):
    path = tmp_path / "program.txt"
    path.write_text(testprogram.format_program(program()))
    before = hashlib.sha256(path.read_bytes()).hexdigest()
    encoding = encoder.sine_candidates(-6.0, 1, chains=64)[0]
    level = Level(level_dbfs=-6.0, tap=3, patterns=(Pattern(bits=encoding.bits, phase_rad=encoding.phase_rad),))
    model = Parameters.from_dict(ideal())
    monkeypatch.setattr(modelbench, "D3T_DRAWS", 2)

    d3t, analog, swing, _ = modelbench.d3t_figures(model, [level])

    plain = modelbench.sine_lanes
    monkeypatch.setattr(modelbench, "sine_lanes", lambda amplitudes, phases: plain(
        [0.5 * a for a in amplitudes], phases))
    d3t_again, analog_again, swing_again, _ = modelbench.d3t_figures(model, [level])

    assert abs(analog_again[0] - analog[0]) > 3.0
    assert d3t_again[0] == d3t[0]
    assert swing_again == swing
    assert hashlib.sha256(path.read_bytes()).hexdigest() == before


def test_bench_without_a_program_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(modelbench, "PROGRAM", tmp_path / "none.txt")
    with pytest.raises(modelbench.BenchError, match="test program"):
        modelbench.sndr_figures(str(tmp_path), ideal(), {"ota_noise_white_v2_hz": 0.0})

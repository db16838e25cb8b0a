import numpy as np
import pytest

from cicselftest import sinebench, sinefit
from cicselftest.dcmean import RecordError
from cicselftest.sinefit import MeasurementError

SHORT = 2048


def tone(amplitude, cycles, count, phase=0.0):
    return amplitude * np.sin(2.0 * np.pi * cycles * np.arange(count) / count + phase)


def tones(count, signal_bin, parts):
    """A sine of 0.5 FS at signal_bin and smaller tones {bin: amplitude}, each three bins clear of the others."""
    levels = tone(0.5, signal_bin, count, 0.4)
    for index, (where, amplitude) in enumerate(parts.items()):
        levels = levels + tone(amplitude, where, count, 1.0 + index)
    return levels


# known answers

def test_tones_give_their_sndr_and_harmonics():
    # HD2 at 8, HD3 at 12 and two spurs, every one wholly inside the counted bins of 8192
    parts = {8: 2e-3, 12: 1e-3, 20: 5e-4, 27: 2.5e-4}
    reading = sinefit.short_measurement(tones(8192, 4, parts), 4)
    expected = 10.0 * np.log10(0.5**2 / sum(value**2 for value in parts.values()))
    assert reading.sndr_db == pytest.approx(expected, abs=1e-6)
    assert reading.hd2_dbc == pytest.approx(20.0 * np.log10(2e-3 / 0.5), abs=1e-6)
    assert reading.hd3_dbc == pytest.approx(20.0 * np.log10(1e-3 / 0.5), abs=1e-6)
    assert reading.amplitude == pytest.approx(0.5, rel=1e-9)
    assert reading.phase == pytest.approx(0.4, abs=1e-9)


def test_harmonics_are_not_swapped():
    reading = sinefit.short_measurement(tones(8192, 4, {8: 1e-4, 12: 1e-3}), 4)
    assert reading.hd2_dbc == pytest.approx(-73.98, abs=0.01)
    assert reading.hd3_dbc == pytest.approx(-53.98, abs=0.01)


def test_noise_counts_without_scaling():
    # white noise: the counted bins (4 to 7 and half of 8) hold 4.5 of the band's 8
    rng = np.random.default_rng(5)
    sigma = 1e-3
    signal, noise = [], []
    for _ in range(2000):
        levels = tone(0.5, 2, SHORT, 0.3) + sigma * rng.standard_normal(SHORT)
        reading = sinefit.short_measurement(levels, 2)
        signal.append(0.5**2 / 2.0)
        noise.append(signal[-1] / 10.0 ** (reading.sndr_db / 10.0))
    in_band = sigma**2 * 8.0 / (SHORT / 2.0)
    assert np.mean(noise) == pytest.approx(in_band * 4.5 / 8.0, rel=0.05)


def test_sine_of_half_the_amplitude_reads_half():
    reading = sinefit.short_measurement(tones(SHORT, 2, {5: 1e-4}) / 2.0, 2)
    assert reading.amplitude == pytest.approx(0.25, rel=1e-6)
    with pytest.raises(MeasurementError, match="amplitude"):
        sinefit.checked(reading, "record", amplitude=0.5)


def test_inverted_record_reads_half_a_turn_off():
    reading = sinefit.short_measurement(-tones(SHORT, 2, {5: 1e-4}), 2)
    with pytest.raises(MeasurementError, match="starts at"):
        sinefit.checked(reading, "record", phase=0.4)


def test_short_record_agrees_with_the_long_fit_on_the_ideal_loop():
    # 64 register periods at -4 dBFS and 1 kHz: the sine fit on the whole record, and the
    # mean of the short readings over its 32 records of 2048 cycles
    warmup, periods = 1024, 64
    count = warmup + periods * 1024
    u = 10.0 ** (-4.0 / 20.0) * np.sin(2.0 * np.pi * np.arange(count) / 1024 + 0.3)
    bits = sinebench.ideal_loop(u)[warmup:]
    long_fit = sinefit.sndr_fit_db(bits, periods)
    short = [sinefit.short_measurement(part, 2).sndr_db for part in bits.reshape(-1, SHORT)]
    assert abs(np.mean(short) - long_fit) < 1.0
    # one short record scatters by a few dB about it
    assert 1.0 < np.std(short) < 5.0


# inputs that cannot be measured

def test_record_under_2048_fails():
    with pytest.raises(RecordError, match="2048"):
        sinefit.short_measurement(tone(0.5, 2, 2047), 2)


@pytest.mark.parametrize("cycles", [1, 3, 2.5])
def test_sine_off_the_allowed_bins_fails(cycles):
    with pytest.raises(MeasurementError, match="cycles must be"):
        sinefit.short_measurement(tone(0.5, 2, SHORT), cycles)


def test_sine_at_another_bin_fails():
    with pytest.raises(MeasurementError, match="strongest in-band bin is 3"):
        sinefit.short_measurement(tone(0.5, 3, SHORT) + tone(1e-3, 2, SHORT), 2)


@pytest.mark.parametrize("bits", [[], [[0.0, 1.0]] * 3, ["a"] * SHORT, [np.nan] * SHORT])
def test_garbled_record_fails(bits):
    with pytest.raises(RecordError):
        sinefit.short_measurement(bits, 2)


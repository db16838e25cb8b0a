import tomllib
from pathlib import Path

import numpy as np
import pytest

from cicselftest import dcmean, sinebench, sinerecords
from cicselftest.dcmean import RecordError

CONFIG = Path(__file__).resolve().parents[1] / "benches" / "sine.toml"
PERIOD = sinebench.PERIOD_S


def track_limit():
    config = tomllib.loads(CONFIG.read_text())
    rows = [row for row in config["spec"] if row["name"] == "sine_track"]
    assert len(rows) == 1
    return rows[0]["max"], int(config["vars"]["track_record"])


def sampled(sine):
    """The sine at each cycle's fall of p1d, about half a cycle after the cycle starts."""
    cycle = np.arange(sine.skip + sine.record)
    times = (cycle - sine.skip) * PERIOD + 0.5 * PERIOD + 4e-9
    return sine.amplitude_fs * np.sin(2.0 * np.pi * sine.frequency_hz * times + sine.phase_rad)


# moving means

def test_means_of_a_ramp_sit_at_the_window_centre():
    means = dcmean.moving_sinc2_means(np.arange(300.0), 128)
    assert len(means) == 300 - 127
    assert means == pytest.approx(np.arange(len(means)) + 63.5)


def test_delay_is_taken_in_the_right_direction():
    inputs = np.arange(400.0) * 1e-3
    bits = np.roll(inputs, 2)
    assert dcmean.tracking_errors(bits, inputs, 2, 10, 128) == pytest.approx(0.0, abs=1e-12)
    assert dcmean.tracking_errors(bits, inputs, 3, 10, 128) == pytest.approx(1e-3)
    assert dcmean.tracking_errors(bits, inputs, 1, 10, 128) == pytest.approx(-1e-3)


def test_windows_run_from_skip_to_the_last_whole_window():
    errors = dcmean.tracking_errors(np.zeros(300), np.zeros(300), 2, 70, 128)
    assert len(errors) == 300 - 128 + 1 - 70


@pytest.mark.parametrize("first, second", [(0.004, -0.006), (-0.006, 0.004)])
def test_largest_error_is_found_in_either_order_and_sign(first, second):
    inputs = np.zeros(600)
    bits = np.zeros(600)
    bits[250] = first / dcmean.triangular_weights(128)[63]
    bits[450] = second / dcmean.triangular_weights(128)[63]
    tracking = sinebench.tracking_figures(bits, inputs, 0, 70)
    assert tracking.raw_largest_pct_fs == pytest.approx(0.6)
    assert tracking.largest_pct_fs == pytest.approx(0.6 - tracking.offset_pct_fs * np.sign(-0.006), abs=1e-9)
    assert tracking.windows == 600 - 127 - 70


@pytest.mark.parametrize("offset", [0.003, -0.003])
def test_offset_is_read_with_its_sign_and_taken_out(offset):
    limit, record = track_limit()
    sine = sinebench.track_sine(record)
    inputs = sampled(sine)
    plain = sinebench.tracking_figures(sinebench.ideal_loop(inputs), inputs, 0, sine.skip)
    shifted = sinebench.tracking_figures(sinebench.ideal_loop(inputs + offset), inputs, 0, sine.skip)
    assert shifted.offset_pct_fs - plain.offset_pct_fs == pytest.approx(100 * offset, abs=0.02)
    assert shifted.raw_largest_pct_fs > limit
    assert shifted.largest_pct_fs < 0.75 * limit


@pytest.mark.parametrize("delay, skip, inputs", [(2.5, 70, 300), (-1, 70, 300), (2, 1, 300), (2, 70, 200)])
def test_unusable_delay_or_inputs_fail(delay, skip, inputs):
    with pytest.raises(RecordError):
        dcmean.tracking_errors(np.zeros(300), np.zeros(inputs), delay, skip, 128)


def test_too_few_bits_and_garbled_levels_fail():
    with pytest.raises(RecordError, match="no window"):
        dcmean.tracking_errors(np.zeros(190), np.zeros(190), 2, 70, 128)
    with pytest.raises(RecordError, match="finite"):
        dcmean.moving_sinc2_means([0.0, np.nan] * 100, 128)
    with pytest.raises(RecordError, match="needed"):
        dcmean.moving_sinc2_means(np.zeros(100), 128)


# the loop's delay

def loop_delay(b2=sinebench.B2):
    """The signal delay of the loop, from the phase of a slow sine in a long bitstream."""
    count = 64 * 1024
    n = np.arange(count)
    u = 0.5 * np.sin(2.0 * np.pi * n / 1024)
    bits = sinebench.ideal_loop(u, b2=b2)
    window = np.hanning(count + 1)[:-1]
    lag = np.angle(np.fft.rfft(u * window)[64] / np.fft.rfft(bits * window)[64])
    return lag / (2.0 * np.pi / 1024)


def test_delay_of_the_plan_loop_is_two_cycles():
    assert sinebench.DELAY_CYCLES == 2.0
    assert loop_delay() == pytest.approx(2.0, abs=0.1)


def test_delay_follows_b2():
    assert sinebench.signal_delay_cycles(0.2, 0.25, 0.15) == pytest.approx(3.0)
    assert loop_delay(b2=0.15) == pytest.approx(3.0, abs=0.1)


# the limit of the short bench

def track_error(noise_seed=None, **loop):
    """The short bench's figure on the plan's loop, with the design's kT/C noise when seeded."""
    limit, record = track_limit()
    sine = sinebench.track_sine(record)
    inputs = sampled(sine)
    noise = np.zeros(len(inputs))
    if noise_seed is not None:
        sigma = np.sqrt(sinerecords.LOOP_NOISE_FS2 * sinerecords.OSR)
        noise = sigma * np.random.default_rng(noise_seed).standard_normal(len(inputs))
    bits = sinebench.ideal_loop(inputs + noise, **loop)
    return sinebench.tracking_figures(bits, inputs, 0, sine.skip).largest_pct_fs, limit


def test_plan_loop_stays_well_within_the_limit():
    largest, limit = track_error()
    assert largest < 0.6 * limit
    assert max(track_error(seed)[0] for seed in range(20)) < 0.75 * limit


@pytest.mark.parametrize("loop", [
    {"dac_delay": 1},
    {"a1": 1.25 * sinebench.A1},
    {"a1": 0.75 * sinebench.A1},
    {"b2": 1.25 * sinebench.B2},
    {"b2": 0.75 * sinebench.B2},
])
def test_late_dac_or_wrong_coefficient_exceeds_the_limit(loop):
    largest, limit = track_error(**loop)
    assert largest > limit
    assert min(track_error(seed, **loop)[0] for seed in range(20)) > limit

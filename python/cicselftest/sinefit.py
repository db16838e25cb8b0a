"""SNDR of a modulator bitstream by controlled sine-wave fitting, and by FFT for comparison.

The stimulus is a sine with a whole number of cycles in every 1024-bit register
period, so a record is a whole number of register periods and `cycles` counts
the sine's periods in all of it.
"""
import argparse
import functools
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq
from scipy.signal import fftconvolve

from cicselftest import sinerecords
from cicselftest.dcmean import RecordError
from cicselftest.sinerecords import OSR, PERIOD_BITS

# decimator length, 32 register periods at OSR 128
TAPS_PER_OSR = 256
KAISER_BETA = 10.0

FIT_ITERATIONS = 20
FIT_CONVERGED_RAD = 1e-9
FREQUENCY_TOLERANCE_PERIODS = 0.1
PHASE_TOLERANCE_RAD = 0.1
AMPLITUDE_TOLERANCE = 0.01
KNOWN_TOLERANCE_DB = 0.3

# short records, too short for the decimator
SHORT_RECORD_CYCLES = 2048


class MeasurementError(Exception):
    pass


@dataclass
class SineFit:
    amplitude: float
    phase: float
    offset: float
    frequency: float
    residual: np.ndarray


@dataclass
class Measurement:
    sndr_db: float
    amplitude: float
    phase: float


@dataclass
class Spectrum:
    sndr_db: float
    hd2_dbc: float
    hd3_dbc: float
    amplitude: float
    phase: float


# input checks

def to_levels(bits):
    """Bits (0 for -1, 1 for +1) or levels in full-scale units, as levels."""
    try:
        values = np.asarray(bits, dtype=float)
    except (TypeError, ValueError):
        raise RecordError("the bitstream is not a sequence of numbers") from None
    if values.ndim != 1 or len(values) == 0:
        raise RecordError(f"the bitstream must be one non-empty row, not of shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise RecordError("the bitstream holds a value that is not finite")
    if np.all((values == 0.0) | (values == 1.0)):
        return 2.0 * values - 1.0
    if np.max(np.abs(values)) > 2.0:
        raise RecordError(f"a level of {np.max(np.abs(values)):.3g} FS is no modulator output")
    return values


def check_osr(osr):
    if int(osr) != osr or osr < 4 or osr % 2 or PERIOD_BITS % (osr // 2):
        raise MeasurementError(f"OSR {osr} must be even and half of it must divide {PERIOD_BITS}")
    return int(osr)


def band_edge_bin(count, osr):
    return count // (2 * osr)


def register_record(bits, cycles, osr):
    """The record as levels and the cycles as a whole number, once both fit the register and the band."""
    levels = to_levels(bits)
    osr = check_osr(osr)
    count = len(levels)
    if count % PERIOD_BITS:
        raise RecordError(f"{count} bits are not a whole number of {PERIOD_BITS}-bit register periods,"
                          " so the record is truncated")
    shortest = 2 * TAPS_PER_OSR * osr
    if count < shortest:
        raise RecordError(f"{count} bits are fewer than the {shortest} that the decimator needs")
    edge = band_edge_bin(count, osr)
    if int(cycles) != cycles or not 3 <= cycles <= edge - 2:
        raise MeasurementError(f"cycles must be a whole number from 3 to {edge - 2} for {count} bits,"
                               f" so that the sine lies in band clear of dc, not {cycles}")
    return levels, int(cycles)


# decimator

@functools.lru_cache(maxsize=None)
def decimation_filter(osr):
    """Kaiser-windowed sinc whose response is half power at the band edge.

    The cutoff is raised above the band edge until |H|^2 = 1/2 there. The
    transition is then close to power complementary about the edge, so noise
    let through above it makes up for the noise lost below it and the record
    holds the noise of exactly the band, as the FFT counts it.
    """
    osr = check_osr(osr)
    taps = TAPS_PER_OSR * osr + 1
    offsets = np.arange(taps) - (taps - 1) / 2.0
    window = np.kaiser(taps, KAISER_BETA)
    edge = 1.0 / (2.0 * osr)

    def coefficients(cutoff):
        values = np.sinc(2.0 * cutoff * offsets) * window
        return values / values.sum()

    def excess(cutoff):
        return np.dot(coefficients(cutoff), np.cos(2.0 * np.pi * edge * offsets)) - np.sqrt(0.5)

    coefficients_at_edge = coefficients(brentq(excess, edge, 1.5 * edge, xtol=1e-12))
    coefficients_at_edge.setflags(write=False)
    return coefficients_at_edge


def decimate(bits, osr=OSR):
    """Baseband record at four times the band (16 kHz at OSR 128), from the first full filter window on.

    Sample j is centred on bit j * osr / 2 + TAPS_PER_OSR * osr / 2.
    """
    levels = to_levels(bits)
    taps = decimation_filter(osr)
    if len(levels) < len(taps):
        raise RecordError(f"{len(levels)} bits are fewer than the decimator's {len(taps)} taps")
    return fftconvolve(levels, taps, mode="valid")[:: osr // 2]


# four-parameter fit

def three_parameter(record, omega):
    index = np.arange(len(record))
    basis = np.column_stack([np.cos(omega * index), np.sin(omega * index), np.ones(len(record))])
    solution, *_ = np.linalg.lstsq(basis, record, rcond=None)
    return solution, record - basis @ solution


def fit_sine(record, cycles):
    """Four-parameter least-squares sine fit, started at `cycles` periods in the record.

    The iteration is that of IEEE Standard for Digitizing Waveform Recorders
    (IEEE Std 1057-1994), section 4.1.3.3, the four-parameter (general use)
    least-squares fit: a three-parameter fit at the stated frequency, then
    linearised steps in amplitude terms, offset and frequency together.
    """
    try:
        record = np.asarray(record, dtype=float)
    except (TypeError, ValueError):
        raise RecordError("the baseband record is not a sequence of numbers") from None
    if record.ndim != 1 or len(record) < 16 or not np.all(np.isfinite(record)):
        raise RecordError("the baseband record must be one row of at least 16 finite samples")
    count = len(record)
    if not 0.0 < cycles < count / 2.0:
        raise MeasurementError(f"{cycles} periods in {count} samples is not a frequency below Nyquist")

    index = np.arange(count)
    omega = 2.0 * np.pi * cycles / count
    (cosine, sine, offset), _ = three_parameter(record, omega)
    for _ in range(FIT_ITERATIONS):
        basis = np.column_stack([
            np.cos(omega * index),
            np.sin(omega * index),
            np.ones(count),
            index * (sine * np.cos(omega * index) - cosine * np.sin(omega * index)),
        ])
        (cosine, sine, offset, step), *_ = np.linalg.lstsq(basis, record, rcond=None)
        omega += step
        if abs(step) * count < FIT_CONVERGED_RAD:
            break
    else:
        raise MeasurementError(f"the four-parameter fit did not converge in {FIT_ITERATIONS} iterations")

    periods = omega * count / (2.0 * np.pi)
    if abs(periods - cycles) > FREQUENCY_TOLERANCE_PERIODS:
        raise MeasurementError(f"the fitted sine makes {periods:.3f} periods in the record, not the {cycles:g}"
                               " stated, so the record is truncated or at another rate")

    # the amplitude terms belong to the last frequency, so they are fitted once more there
    (cosine, sine, offset), residual = three_parameter(record, omega)

    # a sine whole periods away from the stated one is orthogonal to it and leaves the fit at zero amplitude
    if (cosine**2 + sine**2) / 2.0 <= np.mean(residual**2):
        raise MeasurementError(f"no sine at the stated {cycles:g} periods: the fitted one is weaker than the"
                               " residual, so the record is truncated or at another rate")
    return SineFit(
        amplitude=float(np.hypot(cosine, sine)),
        phase=float(np.arctan2(cosine, sine) % (2.0 * np.pi)),
        offset=float(offset),
        frequency=float(omega / (2.0 * np.pi)),
        residual=residual,
    )


def power_ratio_db(signal, noise):
    if not noise > 0.0:
        raise MeasurementError("the record holds no noise or distortion to measure")
    return float(10.0 * np.log10(signal / noise))


# measurements

def fit_measurement(bits, cycles, osr=OSR):
    levels, cycles = register_record(bits, cycles, osr)
    step = osr // 2
    record = decimate(levels, osr)
    fit = fit_sine(record, cycles * len(record) * step / len(levels))

    # refer the phase back to the first bit across the decimator's delay
    delay = (len(decimation_filter(osr)) - 1) / 2.0
    phase = (fit.phase - 2.0 * np.pi * fit.frequency / step * delay) % (2.0 * np.pi)
    sndr = power_ratio_db(fit.amplitude**2 / 2.0, np.mean(fit.residual**2))
    return Measurement(sndr, fit.amplitude, float(phase))


def band_powers(power, cycles, edge):
    """Signal in the sine's three bins, and noise in bins 2 to the edge bin (half weight) less those."""
    weights = np.ones(edge + 1)
    weights[edge] = 0.5
    weights[:2] = 0.0
    weights[cycles - 1 : cycles + 2] = 0.0
    return power[cycles - 1 : cycles + 2].sum(), np.dot(weights, power[: edge + 1])


def fft_measurement(bits, cycles, osr=OSR):
    """Hann-windowed FFT of the whole bitstream.

    The Hann window puts the coherent sine in exactly three bins, and its
    sidelobes fall faster than the second-order noise rises, so the noise
    above the band does not leak into it.
    """
    levels, cycles = register_record(bits, cycles, osr)
    count = len(levels)
    window = np.hanning(count + 1)[:-1]
    spectrum = np.fft.rfft(levels * window)
    power = np.abs(spectrum) ** 2

    # dc bins and signal bins out, half of the edge bin in as the fit's decimator passes it
    edge = band_edge_bin(count, osr)
    signal, noise = band_powers(power, cycles, edge)

    # a coherent sine of amplitude a leaves 3 a^2 count^2 / 32 in its three bins
    amplitude = np.sqrt(32.0 * signal / 3.0) / count
    phase = (np.angle(spectrum[cycles]) + np.pi / 2.0) % (2.0 * np.pi)
    return Measurement(power_ratio_db(signal, noise), float(amplitude), float(phase))


def short_measurement(bits, cycles, osr=OSR):
    """SNDR, HD2 and HD3 (dBc) of a record of 2048 cycles or more, by one Hann-windowed FFT.

    The record holds `cycles` whole sine periods, with the third harmonic in band. The
    noise is counted as fft_measurement counts it, in the in-band bins that hold neither
    dc nor the sine, and is not scaled up for the bins left out. The loop's quantisation
    noise rises as f^4, so below bin 4 of 2048 the ideal loop holds 1.4% of its in-band
    noise, and 17% with the design's kT/C noise at 85 C, where scaling by the count of
    bins would add 78% as if the noise were white.
    """
    levels = to_levels(bits)
    osr = check_osr(osr)
    count = len(levels)
    if count < SHORT_RECORD_CYCLES:
        raise RecordError(f"{count} bits are fewer than the {SHORT_RECORD_CYCLES} of a short record")
    edge = band_edge_bin(count, osr)
    if int(cycles) != cycles or not 2 <= cycles or 3 * cycles > edge:
        raise MeasurementError(f"cycles must be a whole number from 2 to {edge // 3} for {count} bits,"
                               f" so that the sine clears dc and its third harmonic lies in band, not {cycles}")
    cycles = int(cycles)

    window = np.hanning(count + 1)[:-1]
    spectrum = np.fft.rfft(levels * window)
    power = np.abs(spectrum) ** 2
    in_band = power[2 : edge + 1]
    if int(np.argmax(in_band)) + 2 != cycles:
        raise MeasurementError(f"the strongest in-band bin is {int(np.argmax(in_band)) + 2}, not the sine's"
                               f" {cycles}, so the record is truncated or at another rate")

    signal, noise = band_powers(power, cycles, edge)

    # each harmonic by its centre bin against the sine's, since at bin 2 the second
    # harmonic's side bin is the sine's
    harmonics = power[[2 * cycles, 3 * cycles]]
    if not np.all(harmonics > 0.0):
        raise MeasurementError("a harmonic bin holds nothing to measure")
    hd2, hd3 = 10.0 * np.log10(harmonics / power[cycles])
    amplitude = np.sqrt(32.0 * signal / 3.0) / count
    phase = (np.angle(spectrum[cycles]) + np.pi / 2.0) % (2.0 * np.pi)
    return Spectrum(power_ratio_db(signal, noise), float(hd2), float(hd3), float(amplitude), float(phase))


def checked(measurement, method, phase=None, amplitude=None):
    if phase is not None:
        gap = abs((measurement.phase - phase + np.pi) % (2.0 * np.pi) - np.pi)
        if gap > PHASE_TOLERANCE_RAD:
            raise MeasurementError(f"{method}: the sine starts at {measurement.phase:.3f} rad, {phase:.3f} rad"
                                   " expected, so the stimulus polarity or timing is wrong")
    if amplitude is not None:
        if not abs(measurement.amplitude / amplitude - 1.0) <= AMPLITUDE_TOLERANCE:
            raise MeasurementError(f"{method}: sine amplitude {measurement.amplitude:.6f} FS,"
                                   f" {amplitude:.6f} FS expected")
    return measurement


def sndr_fit_db(bits, cycles, osr=OSR, phase=None, amplitude=None):
    """SNDR by the sine fit after the decimator.

    phase (rad, the sine at the first bit) and amplitude (FS) are checked when given.
    """
    return checked(fit_measurement(bits, cycles, osr), "fit", phase, amplitude).sndr_db


def sndr_fft_db(bits, cycles, osr=OSR, phase=None, amplitude=None):
    """SNDR by FFT of the bitstream. phase and amplitude are checked when given, as for sndr_fit_db."""
    return checked(fft_measurement(bits, cycles, osr), "fft", phase, amplitude).sndr_db


def largest_delta(pairs):
    """Largest |fit - fft| over (fit, fft) pairs."""
    pairs = list(pairs)
    if not pairs:
        raise MeasurementError("no records were measured")
    return max(abs(fit - fft) for fit, fft in pairs)


# command bench

def measure_record(record):
    fit = sndr_fit_db(record.levels, record.cycles, phase=record.phase_rad, amplitude=record.amplitude_fs)
    fft = sndr_fft_db(record.levels, record.cycles, phase=record.phase_rad, amplitude=record.amplitude_fs)
    if record.sndr_db is not None:
        for method, value in (("fit", fit), ("fft", fft)):
            if abs(value - record.sndr_db) > KNOWN_TOLERANCE_DB:
                raise MeasurementError(f"{record.name}: {method} SNDR {value:.3f} dB, the record holds"
                                       f" {record.sndr_db:.3f} dB")
    return fit, fft


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cicselftest.sinefit", description=__doc__)
    parser.add_argument("--dir", help="folder for the generated records (default: $SIGNOFF_DIR)")
    parser.add_argument("--record", action="append", help="measure this record file instead (repeatable)")
    args = parser.parse_args(argv)

    try:
        if args.record:
            paths = [Path(path) for path in args.record]
        else:
            directory = args.dir or os.environ.get("SIGNOFF_DIR")
            if not directory:
                raise RecordError("no folder for the records: give --dir or run this through signoff")
            paths = sinerecords.write_bench_records(directory)

        pairs = []
        for path in paths:
            record = sinerecords.read_record(path)
            fit, fft = measure_record(record)
            print(f"{record.name}_fit_db = {fit:.3f}")
            print(f"{record.name}_fft_db = {fft:.3f}")
            pairs.append((fit, fft))
        delta = largest_delta(pairs)
    except (RecordError, MeasurementError, OSError) as error:
        print(f"sinefit: {error}", file=sys.stderr)
        return 1

    print(f"fft_delta_db = {delta:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

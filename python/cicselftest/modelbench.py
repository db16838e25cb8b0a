"""Command bench `model`: block characterisation, the behavioural model and, at a DC
input, the whole modulator on transistors.

signoff runs this once for each corner, input and mismatch sample. With SIGNOFF_VIN
the transistor run (benches/modulator_dc.sp) and the model give the DC figures and
their agreement; without it the model gives the SNDR figures.
"""
import os
import sys
from pathlib import Path

import numpy as np

from cicselftest import characterise, phases, testprogram
from cicselftest.dcmean import RecordError, bitstream, read_columns, read_record, sinc2_mean
from cicselftest.decks import BenchError, printed, simulate, write_deck
from cicselftest.encoder import BITS, EncodingError
from cicselftest.model import ParameterError, Parameters, Stimulus, dc_mean
from cicselftest.model import simulate as run_model
from cicselftest.phases import crossings
from cicselftest.sinefit import sndr_fft_db, sndr_fit_db

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "modulator_dc.sp"
ENABLE_S = 1e-6
SKIP_CYCLES = 22
PERIOD_S = 976.5625e-9
RESET_CYCLES = 3
MEAN_CYCLES = 128

# the bench clock's rms jitter, the plan's figure for the clock source
JITTER_S = 100e-12
MODEL_SEED = 1

# SNDR records: a warm-up, then 64 periods of the 1024-cycle sine at bin 1 (1 kHz), the
# shortest record that the sine fit's decimator takes
WARMUP_CYCLES = 1024
PERIODS = 64
PEAK_LEVELS_DBFS = np.arange(-15.0, 0.5, 1.0)
Y1_LIMIT_FS = 0.8

# one noise draw scatters a D3T reading by about 1 dB, so each pattern runs with several
# fixed draws, and its analog sine with the same ones
PROGRAM = testprogram.PROGRAM
D3T_DRAWS = 8
LEVEL_BATCH = 6


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this through signoff")
    return value


def summing_offset(time, p2, vgp, vgn, start):
    """ota1's input offset, read on the summing nodes 5 ns before each fall of phase 2.

    ota1 has settled there, so the residue is its offset plus the output over its gain.
    """
    if p2.max() - p2.min() < 0.5:
        raise RecordError("phase 2 swing under 0.5 V")
    falls = crossings(time, p2, 0.5 * (p2.max() + p2.min()), rising=False)
    falls = falls[falls > start]
    if len(falls) < 16:
        raise RecordError(f"{len(falls)} falls of phase 2 in the averaged cycles, 16 needed")
    reads = falls - 5e-9
    return float(np.mean(np.interp(reads, time, vgp) - np.interp(reads, time, vgn)))


def transistor_dc(directory, vin):
    deck = write_deck(directory, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), DECK)
    text = simulate(deck)

    time, waves = read_columns(Path(directory) / "phases.txt", len(phases.SIGNALS))
    reset_cycles = phases.measure(time, waves)[0]
    signals = dict(zip(phases.SIGNALS, waves.T))
    stray = phases.hold(time, signals["en"], signals["rst"], signals["p2"])[1]

    time, clock, dout = read_record(Path(directory) / "dout.txt")
    bits = bitstream(time, clock, dout, ENABLE_S, SKIP_CYCLES + MEAN_CYCLES)
    mean = sinc2_mean(bits, SKIP_CYCLES, MEAN_CYCLES)

    time, waves = read_columns(Path(directory) / "summing.txt", 3)
    offset = summing_offset(time, *waves.T, ENABLE_S + SKIP_CYCLES * PERIOD_S)
    return mean, printed(text, "y1_mean_mv"), offset, reset_cycles, stray


def parameters(directory):
    """This run's own block parameters; the model has no other source of them."""
    try:
        temperature = float(environment("SIGNOFF_TEMP"))
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is not a number: {os.environ['SIGNOFF_TEMP']!r}") from None
    values, extra = characterise.run(directory, environment("SIGNOFF_HEADER"),
                                     environment("SIGNOFF_NETLIST"), temperature, JITTER_S)
    return values, extra


def print_parameters(values, extra):
    for name in Parameters.names():
        print(f"param_{name} = {values[name]:.6g}")
    print(f"ota1_noise_white_v2_hz = {extra['ota_noise_white_v2_hz']:.4g}")
    print(f"ota1_noise_inband_estimate_v2 = {values['ota_noise_v2']:.4g}")


def dc_figures(directory, vin):
    mean, y1_mean_mv, offset, reset_cycles, stray = transistor_dc(directory, vin)
    values, extra = parameters(directory)

    # ota1's offset differs between mismatch samples of different decks, so the model
    # takes the one read in the transistor run itself
    values["offset1_v"] = offset
    print_parameters(values, extra)
    model_mean = dc_mean(Parameters.from_dict(values), vin, SKIP_CYCLES, MEAN_CYCLES, MODEL_SEED)

    print(f"transistor_mean_fs = {mean:.6f}")
    print(f"vin_fs = {vin:.6f}")
    print(f"y1_mean_mv = {y1_mean_mv:.4f}")
    print(f"ota1_offset_mv = {offset * 1e3:.4f}")
    print(f"transistor_dc_error_pct_fs = {abs(mean - vin) * 100:.4f}")
    print(f"model_mean_fs = {model_mean:.6f}")
    print(f"model_dc_error_pct_fs = {abs(model_mean - vin) * 100:.4f}")
    print(f"dc_agreement_pct_fs = {abs(model_mean - mean) * 100:.4f}")
    print(f"reset_cycles = {reset_cycles}")
    print(f"rst_pulses = {stray}")

    # a miscounted or repeated reset means the run did not follow the design's sequence,
    # so its figures stand printed above and the run fails
    if reset_cycles != RESET_CYCLES:
        raise BenchError(f"rst stayed high for {reset_cycles} cycles, not {RESET_CYCLES}")
    if stray:
        raise BenchError(f"rst rose {stray} times after the reset sequence")


def sine_lanes(amplitudes_fs, phases_rad):
    """Analog stimulus of each lane, with its slope for the jitter, in full scale."""
    cycles = WARMUP_CYCLES + PERIODS * BITS
    angle = 2.0 * np.pi * np.arange(cycles) / BITS
    amplitude = np.asarray(amplitudes_fs)[:, None]
    phase = np.asarray(phases_rad)[:, None]
    u = amplitude * np.sin(angle + phase)
    slope = amplitude * 2.0 * np.pi / (BITS * PERIOD_S) * np.cos(angle + phase)
    return u, slope


def record_sndr(bits):
    record = bits[:, WARMUP_CYCLES:]
    fit = np.array([sndr_fit_db(lane, PERIODS) for lane in record])
    fft = np.array([sndr_fft_db(lane, PERIODS) for lane in record])
    return fit, fft


def sndr_figures(directory, values, extra):
    try:
        program = testprogram.read(PROGRAM)
    except testprogram.ProgramError as error:
        raise BenchError(str(error)) from None
    print_parameters(values, extra)
    model = Parameters.from_dict(values)

    # analog sine, peak over the levels
    u, slope = sine_lanes(10.0 ** (PEAK_LEVELS_DBFS / 20.0), np.zeros(len(PEAK_LEVELS_DBFS)))
    bits, _ = run_model(model, Stimulus(u=u, slope=slope), MODEL_SEED)
    fit, fft = record_sndr(bits)
    for level, by_fit, by_fft in zip(PEAK_LEVELS_DBFS, fit, fft):
        print(f"analog_sndr_{-level:.0f}dbfs_db = {by_fit:.3f}")
        print(f"analog_sndr_fft_{-level:.0f}dbfs_db = {by_fft:.3f}")
    best = int(np.argmax(fit))
    print(f"sndr_peak_level_dbfs = {PEAK_LEVELS_DBFS[best]:.1f}")
    print(f"sndr_peak_db = {fit[best]:.3f}")

    # D3T against the analog sine of the same amplitude, phase and noise
    d3t, analog, swing, records = d3t_figures(model, program)
    delta = d3t - analog
    for level, by_d3t, by_analog, difference in zip(program, d3t, analog, delta):
        name = f"{-level.level_dbfs:.0f}dbfs"
        print(f"d3t_tap_{name} = {level.tap}")
        print(f"d3t_sndr_{name}_db = {by_d3t:.3f}")
        print(f"analog_sndr_{name}_phase_db = {by_analog:.3f}")
        print(f"d3t_delta_{name}_db = {difference:.3f}")
    print(f"y1_peak_d3t_fs = {swing:.3f}")

    with open(Path(directory) / "sndr_curves.csv", "w") as handle:
        handle.write("mode,level_dbfs,sndr_fit_db,sndr_fft_db\n")
        for level, by_fit, by_fft in zip(PEAK_LEVELS_DBFS, fit, fft):
            handle.write(f"analog,{level:.1f},{by_fit:.3f},{by_fft:.3f}\n")
        for level, by_analog, by_d3t in zip(program, analog, d3t):
            handle.write(f"analog_phase,{level.level_dbfs:.1f},{by_analog:.3f},\n")
            handle.write(f"d3t,{level.level_dbfs:.1f},{by_d3t:.3f},\n")
    for name, record in zip(("analog", "d3t"), records):
        text = "".join("1" if bit > 0 else "0" for bit in record[WARMUP_CYCLES:])
        (Path(directory) / f"bits_{name}_6dbfs.txt").write_text(text + "\n")

    # the model does not clip y1, so a program that swings it past the amplifier's range
    # has no D3T figure, and signoff fails the row as not measured
    if swing > Y1_LIMIT_FS:
        print(f"model: the test program swings y1 to {swing:.3f} FS, past {Y1_LIMIT_FS}, so no D3T figure",
              file=sys.stderr)
        return
    print(f"d3t_delta_db = {np.abs(delta).max():.3f}")


def lanes(levels):
    """The level and stored pattern of every lane, draws inside patterns inside levels.
    Each lane has its own noise group, the same in both modes."""
    return [(level, pattern) for level in levels for pattern in level.patterns for _ in range(D3T_DRAWS)]


def analog_readings(model, levels):
    """SNDR of the analog sine of every lane, and each lane's bits."""
    chosen = lanes(levels)
    u, slope = sine_lanes([level.amplitude_fs for level, _ in chosen], [p.phase_rad for _, p in chosen])
    bits, _ = run_model(model, Stimulus(u=u, slope=slope, group=np.arange(len(chosen))), MODEL_SEED)
    return record_sndr(bits)[0], bits


def d3t_readings(model, levels):
    """SNDR of the stored pattern of every lane at its level's tap, the largest |y1| in
    full scale, and each lane's bits."""
    chosen = lanes(levels)
    repeats = (WARMUP_CYCLES + PERIODS * BITS) // BITS
    da = np.array([np.tile(2.0 * p.bits - 1.0, repeats) for _, p in chosen])
    db = np.array([np.roll(lane, level.tap) for lane, (level, _) in zip(da, chosen)])
    bits, peak = run_model(model, Stimulus(da=da, db=db, group=np.arange(len(chosen))), MODEL_SEED)
    return record_sndr(bits)[0], float(peak.max() / model.reference_v), bits


def d3t_figures(model, program):
    """Mean D3T and analog SNDR of each level over its patterns and noise draws, the
    largest |y1| in D3T mode, and both modes' first records at the last level.

    The levels run in batches, so that the stimulus arrays stay near 100 MB.
    """
    d3t, analog, swing = [], [], 0.0
    for first in range(0, len(program), LEVEL_BATCH):
        batch = program[first:first + LEVEL_BATCH]
        by_d3t, peak, d3t_bits = d3t_readings(model, batch)
        by_analog, analog_bits = analog_readings(model, batch)
        per_level = len(by_d3t) // len(batch)
        d3t.extend(by_d3t.reshape(len(batch), per_level).mean(axis=1))
        analog.extend(by_analog.reshape(len(batch), per_level).mean(axis=1))
        swing = max(swing, peak)
    last = -len(program[-1].patterns) * D3T_DRAWS
    return np.array(d3t), np.array(analog), swing, (analog_bits[last], d3t_bits[last])


def main():
    try:
        directory = environment("SIGNOFF_DIR")
        if "SIGNOFF_VIN" in os.environ:
            dc_figures(directory, float(os.environ["SIGNOFF_VIN"]))
        else:
            sndr_figures(directory, *parameters(directory))
    except (BenchError, RecordError, ParameterError, EncodingError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

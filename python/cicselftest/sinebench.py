"""Command benches `sine` and `sine_track`: the whole modulator converting a sine on
transistors (benches/sine.sp), and in `sine` the model on the same record.
"""
import argparse
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from cicselftest import modelbench, phases
from cicselftest.dcmean import RecordError, bitstream, cycle_edges, read_columns, read_record, tracking_errors
from cicselftest.decks import BenchError, printed, simulate, write_deck
from cicselftest.model import ParameterError, Parameters, Stimulus
from cicselftest.model import simulate as run_model
from cicselftest.sinefit import MeasurementError, checked, short_measurement

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "sine.sp"
ENABLE_S = 1e-6
PERIOD_S = 976.5625e-9
RESET_CYCLES = 3
MEAN_CYCLES = 128

# the plan's loop
A1 = 0.2
A2 = 0.25
B2 = 0.1

SKIP_CYCLES = 70
LEVEL_DBFS = -4.0
SINE_HZ = 1000.0
TRACK_HZ = 2500.0
TRACK_LEVEL_DBFS = -6.0
MODEL_SEEDS = tuple(range(1, 9))


class Figures:
    def __init__(self):
        self.values = {}

    def add(self, name, value, digits=4):
        self.values[name] = value
        print(f"{name} = {value:.{digits}f}")


@dataclass(frozen=True)
class Sine:
    amplitude_fs: float
    periods: float
    phase_rad: float
    skip: int
    record: int

    @property
    def frequency_hz(self):
        return self.periods / (self.record * PERIOD_S)

    def params(self):
        return {"amp": self.amplitude_fs, "periods": self.periods, "phase": self.phase_rad,
                "skip": self.skip, "record": self.record}


def sndr_sine(record):
    return Sine(10.0 ** (LEVEL_DBFS / 20.0), SINE_HZ * record * PERIOD_S, 0.0, SKIP_CYCLES, record)


def track_sine(record):
    """The sine at its peak in the middle of the record.

    The slope then changes sign across the record, so that a wrong delay leaves an error
    that the record's mean error does not take out.
    """
    periods = TRACK_HZ * record * PERIOD_S
    return Sine(10.0 ** (TRACK_LEVEL_DBFS / 20.0), periods, 0.5 * np.pi - np.pi * periods, SKIP_CYCLES, record)


# the plan's loop

def signal_delay_cycles(a1, a2, b2):
    """Delay of the loop's signal transfer at low frequency, in cycles.

    With the quantiser as a gain k, the signal transfer is
    k a1 a2 z^-2 / (1 - (2 - k b2) z^-1 + (1 - k b2 + k a1 a2) z^-2), whose group delay
    at dc is b2 / (a1 a2) whatever k is.
    """
    return b2 / (a1 * a2)


def ideal_loop(u, a1=A1, a2=A2, b2=B2, dac_delay=0):
    """Bits (+1 and -1) of the plan's loop, v[n] = sign(y2[n]), with the DAC dac_delay cycles late."""
    y1 = y2 = 0.0
    decisions = [1.0] * (dac_delay + 1)
    bits = np.empty(len(u))
    for n, sample in enumerate(u):
        decision = 1.0 if y2 >= 0.0 else -1.0
        bits[n] = decision
        decisions = [decision] + decisions[:-1]
        fed_back = decisions[dac_delay]
        y1, y2 = y1 + a1 * (sample - fed_back), y2 + a2 * y1 - b2 * fed_back
    return bits


DELAY_CYCLES = signal_delay_cycles(A1, A2, B2)


@dataclass
class Tracking:
    largest_pct_fs: float
    rms_pct_fs: float
    offset_pct_fs: float
    raw_largest_pct_fs: float
    windows: int


def tracking_figures(bits, inputs, first, skip):
    """Errors (% FS) of the moving sinc2 means from cycle skip on.

    bits and inputs hold cycle first onwards. dout in cycle k is the decision at the start
    of phase 1, and the input of cycle k is sampled at the fall of p1d in the same cycle,
    as the model's cycle has them, so the delay is the loop's own. The largest and rms
    errors are taken after the record's mean error (its offset), which the DC rows judge.
    """
    if skip - DELAY_CYCLES < first:
        raise RecordError(f"the record starts at cycle {skip}, and its input {DELAY_CYCLES:.0f} cycles"
                          f" earlier precedes the first running cycle {first}")
    errors = tracking_errors(bits, inputs, DELAY_CYCLES, skip - first, MEAN_CYCLES) * 100.0
    offset = float(np.mean(errors))
    return Tracking(float(np.abs(errors - offset).max()), float(np.std(errors)), offset,
                    float(np.abs(errors).max()), len(errors))


# transistor run

@dataclass
class Run:
    reset_cycles: int
    bits: np.ndarray
    times: np.ndarray
    first: int
    frequency_hz: float
    amplitude_fs: float
    phase_rad: float
    start_s: float
    sample_delay_s: float

    def inputs(self):
        """The applied sine at each running cycle's sampling time (FS), and its slope (FS/s)."""
        angle = 2.0 * np.pi * self.frequency_hz * (self.times - self.start_s) + self.phase_rad
        slope = self.amplitude_fs * 2.0 * np.pi * self.frequency_hz * np.cos(angle)
        return self.amplitude_fs * np.sin(angle), slope


def write_sine_deck(directory, header, netlist, sine):
    path = write_deck(directory, header, netlist, DECK)
    lines = path.read_text().splitlines()
    if not lines[2].startswith(f".include {netlist}"):
        raise BenchError(f"{path}: the netlist is not included on line 3")
    values = [f".param {name}={value:.16g}" for name, value in sine.params().items()]
    path.write_text("\n".join(lines[:3] + values + lines[3:]) + "\n")
    return path


def stray_resets(time, rst, release, edges):
    """Cycles in which rst rises again after the reset has released."""
    rises = phases.crossings(time, rst, 0.5 * (rst.max() + rst.min()), rising=True)
    rises = rises[rises > release]
    return np.searchsorted(edges, rises, side="right") - 1


def sampling_times(time, p1d, edges, first):
    """The fall of p1d in each cycle from first to the end, one a cycle."""
    if p1d.max() - p1d.min() < 0.5:
        raise RecordError("p1d swing under 0.5 V")
    falls = phases.crossings(time, p1d, 0.5 * (p1d.max() + p1d.min()), rising=False)
    cycle = np.searchsorted(edges, falls, side="right") - 1
    cycles = len(edges) - 1
    inside = (cycle >= first) & (cycle < cycles)
    counts = np.bincount(cycle[inside] - first, minlength=cycles - first)
    wrong = np.nonzero(counts != 1)[0]
    if len(wrong):
        raise RecordError(f"cycle {wrong[0] + first} holds {counts[wrong[0]]} falls of p1d, one expected")
    return falls[inside]


def transistor_run(directory, header, netlist, sine):
    directory = Path(directory)
    text = simulate(write_sine_deck(directory, header, netlist, sine))
    applied = {name: printed(text, name) for name in
               ("sine_hz", "sine_amplitude_fs", "sine_phase_rad", "record_start_s")}

    # the deck must have taken every value given
    for name, value in (("sine_hz", sine.frequency_hz), ("sine_amplitude_fs", sine.amplitude_fs),
                        ("sine_phase_rad", sine.phase_rad)):
        if abs(applied[name] - value) > 1e-5 * max(abs(value), 1.0):
            raise BenchError(f"the deck applied {name} = {applied[name]}, {value:.6g} was given")

    time, waves = read_columns(directory / "phases.txt", len(phases.SIGNALS))
    reset_cycles = phases.measure(time, waves)[0]
    if reset_cycles != RESET_CYCLES:
        raise BenchError(f"rst stayed high for {reset_cycles} cycles, not {RESET_CYCLES}")
    signals = dict(zip(phases.SIGNALS, waves.T))

    clock_time, clock, dout = read_record(directory / "dout.txt")
    cycles = sine.skip + sine.record
    edges = cycle_edges(clock_time, clock, ENABLE_S, cycles)
    bits = bitstream(clock_time, clock, dout, ENABLE_S, cycles)

    rst = signals["rst"]
    release = phases.crossings(time, rst, 0.5 * (rst.max() + rst.min()), rising=False)
    release = release[release > edges[0]]
    if not len(release):
        raise RecordError("rst does not fall within the record")
    release = release[0]
    strays = stray_resets(time, rst, release, edges)
    if len(strays):
        raise BenchError(f"rst rose again {len(strays)} times after the reset, first in cycle {strays[0]},"
                         " so the record is not one conversion")

    # the first cycle that starts with the loop running
    first = int(np.searchsorted(edges, release, side="right"))
    times = sampling_times(time, signals["p1d"], edges, first)
    return Run(reset_cycles, bits[first:], times, first, applied["sine_hz"], applied["sine_amplitude_fs"],
               applied["sine_phase_rad"], applied["record_start_s"],
               float(np.mean(times - edges[first:-1])))


# figures

def record_of(bits, run, sine):
    start = sine.skip - run.first
    record = bits[start : start + sine.record]
    if len(record) != sine.record:
        raise RecordError(f"{len(record)} bits in the record, {sine.record} expected")
    return record


def spectrum(record, run, sine):
    """SNDR, HD2 and HD3 of a record, whose sine must be the applied one, the loop's delay later."""
    inputs_from = sine.skip - DELAY_CYCLES - run.first
    angle = 2.0 * np.pi * run.frequency_hz * (run.times[int(inputs_from)] - run.start_s) + run.phase_rad
    measurement = short_measurement(record, sine.periods)
    return checked(measurement, "record", angle % (2.0 * np.pi), run.amplitude_fs)


def print_run(figures, run, sine):
    figures.add("reset_cycles", run.reset_cycles, 0)
    figures.add("first_running_cycle", run.first, 0)
    figures.add("sine_hz", run.frequency_hz, 3)
    figures.add("sine_level_dbfs", 20.0 * np.log10(run.amplitude_fs), 3)
    figures.add("input_sample_ns", run.sample_delay_s * 1e9, 2)
    inputs, _ = run.inputs()
    tracking = tracking_figures(run.bits, inputs, run.first, sine.skip)
    figures.add("track_windows", tracking.windows, 0)
    figures.add("track_error_max_pct_fs", tracking.largest_pct_fs)
    figures.add("track_error_rms_pct_fs", tracking.rms_pct_fs)
    figures.add("track_offset_pct_fs", tracking.offset_pct_fs)
    figures.add("track_error_raw_max_pct_fs", tracking.raw_largest_pct_fs)

    # the plan's loop on the same input samples, for scale
    ideal = ideal_loop(inputs)
    figures.add("ideal_track_error_max_pct_fs", tracking_figures(ideal, inputs, run.first, sine.skip).largest_pct_fs)
    return ideal


def sine_bench(directory, header, netlist, sine, seeds=MODEL_SEEDS):
    figures = Figures()
    run = transistor_run(directory, header, netlist, sine)
    ideal = print_run(figures, run, sine)

    # the model on the same input samples, from the same running cycle on
    values, extra = modelbench.parameters(directory)
    modelbench.print_parameters(values, extra)
    model = Parameters.from_dict(values)
    inputs, slope = run.inputs()
    model_bits, model_track, model_peak = [], [], []
    for seed in seeds:
        bits, peak = run_model(model, Stimulus(u=inputs[None, :], slope=slope[None, :]), seed)
        model_bits.append(bits[0].astype(float))
        model_track.append(tracking_figures(model_bits[-1], inputs, run.first, sine.skip).largest_pct_fs)
        model_peak.append(float(peak[0]) / model.reference_v)
    figures.add("model_track_error_max_pct_fs", max(model_track))
    figures.add("model_y1_peak_fs", max(model_peak))

    # a record under 2048 cycles stops here, with the figures above printed
    transistor = spectrum(record_of(run.bits, run, sine), run, sine)
    figures.add("sndr_db", transistor.sndr_db, 3)
    figures.add("hd2_dbc", transistor.hd2_dbc, 2)
    figures.add("hd3_dbc", transistor.hd3_dbc, 2)
    figures.add("amplitude_fs", transistor.amplitude, 5)
    figures.add("ideal_sndr_db", spectrum(record_of(ideal, run, sine), run, sine).sndr_db, 3)

    model_sndr = []
    for seed, bits in zip(seeds, model_bits):
        reading = spectrum(record_of(bits, run, sine), run, sine)
        figures.add(f"model_sndr_seed{seed}_db", reading.sndr_db, 3)
        figures.add(f"model_hd2_seed{seed}_dbc", reading.hd2_dbc, 2)
        figures.add(f"model_hd3_seed{seed}_dbc", reading.hd3_dbc, 2)
        model_sndr.append(reading.sndr_db)
    figures.add("model_sndr_min_db", min(model_sndr), 3)
    figures.add("model_sndr_max_db", max(model_sndr), 3)
    figures.add("model_sndr_mean_db", float(np.mean(model_sndr)), 3)
    figures.add("sndr_model_delta_db", transistor.sndr_db - float(np.mean(model_sndr)), 3)

    # devices are silent in an ngspice transient, so the model is also read without its
    # noise sources, as the transistor record was made
    quiet = replace(model, temperature_k=1e-30, ota_noise_v2=0.0, jitter_s=0.0)
    bits, _ = run_model(quiet, Stimulus(u=inputs[None, :], slope=slope[None, :]), seeds[0])
    reading = spectrum(record_of(bits[0].astype(float), run, sine), run, sine)
    figures.add("model_noiseless_sndr_db", reading.sndr_db, 3)
    figures.add("model_noiseless_hd2_dbc", reading.hd2_dbc, 2)
    figures.add("model_noiseless_hd3_dbc", reading.hd3_dbc, 2)
    return figures.values


def track_bench(directory, header, netlist, sine):
    figures = Figures()
    print_run(figures, transistor_run(directory, header, netlist, sine), sine)
    return figures.values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cicselftest.sinebench", description=__doc__)
    parser.add_argument("bench", choices=["sine", "track"])
    parser.add_argument("--record", type=int, required=True, help="cycles in the record")
    args = parser.parse_args(argv)

    try:
        directory = modelbench.environment("SIGNOFF_DIR")
        header = modelbench.environment("SIGNOFF_HEADER")
        netlist = modelbench.environment("SIGNOFF_NETLIST")
        if args.bench == "sine":
            sine_bench(directory, header, netlist, sndr_sine(args.record))
        else:
            track_bench(directory, header, netlist, track_sine(args.record))
    except (BenchError, RecordError, MeasurementError, ParameterError, ValueError) as error:
        print(f"sinebench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

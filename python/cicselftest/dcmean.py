"""Sinc2-weighted dc mean of a modulator bitstream from an ngspice record.

The record is written by `wrdata FILE v(clk) v(dout)`. Cycle k starts at the
k-th rising clock edge after the enable time, and dout is read three quarters
into the cycle, inside phase 2 where it is valid.
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np


class RecordError(Exception):
    pass


def read_columns(path, count):
    """Time and `count` waves from a wrdata file, which repeats time before each wave."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number row: {line!r}") from None
        if len(values) != 2 * count:
            raise RecordError(f"{path}:{number}: expected {2 * count} columns, found {len(values)}")
        rows.append(values)
    if len(rows) < 2:
        raise RecordError(f"{path}: empty record")
    data = np.array(rows)
    return data[:, 0], data[:, 1::2]


def read_record(path):
    time, waves = read_columns(path, 2)
    return time, waves[:, 0], waves[:, 1]


def rising_edges(time, wave, threshold):
    above = wave > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def clock_threshold(clock):
    if clock.max() - clock.min() < 0.5:
        raise RecordError("clock swing under 0.5 V")
    return 0.5 * (clock.max() + clock.min())


def cycle_edges(time, clock, start, cycles):
    """The first cycles + 1 rising clock edges after start."""
    edges = rising_edges(time, clock, clock_threshold(clock))
    edges = edges[edges > start]
    if len(edges) < cycles + 1:
        raise RecordError(f"record holds {max(len(edges) - 1, 0)} cycles after the enable, {cycles} needed")
    return edges[: cycles + 1]


def sample_levels(time, wave, edges, fraction):
    """The wave at `fraction` of each cycle between consecutive edges."""
    sample_times = edges[:-1] + fraction * np.diff(edges)
    return np.interp(sample_times, time, wave)


def bitstream(time, clock, dout, start, cycles):
    edges = cycle_edges(time, clock, start, cycles)
    levels = sample_levels(time, dout, edges, 0.75)
    return np.where(levels > clock_threshold(clock), 1.0, -1.0)


def triangular_weights(length):
    ramp = np.arange(length)
    weights = np.minimum(ramp + 1, length - ramp).astype(float)
    return weights / weights.sum()


def sinc2_mean(bits, skip, length):
    window = np.asarray(bits[skip : skip + length], dtype=float)
    if len(window) != length:
        raise RecordError(f"{len(window)} bits after skipping {skip}, {length} needed")
    return float(np.dot(triangular_weights(length), window))


def moving_sinc2_means(levels, length):
    """The sinc2 mean of every run of `length` values, indexed by the run's first value."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or not np.all(np.isfinite(levels)):
        raise RecordError("the levels must be one row of finite numbers")
    if len(levels) < length:
        raise RecordError(f"{len(levels)} values, {length} needed for one mean")
    return np.convolve(levels, triangular_weights(length)[::-1], mode="valid")


def tracking_errors(bits, inputs, delay, skip, length):
    """Moving sinc2 means of the bits less those of the inputs `delay` cycles earlier.

    Index k of both rows is cycle k. The windows start at cycle skip and end with the
    last whole window of the bits.
    """
    bits = np.asarray(bits, dtype=float)
    inputs = np.asarray(inputs, dtype=float)
    if int(delay) != delay or delay < 0:
        raise RecordError(f"the delay must be a whole number of cycles, not {delay}")
    delay = int(delay)
    if skip < delay:
        raise RecordError(f"the first window at cycle {skip} needs inputs from cycle {skip - delay}")
    if len(inputs) < len(bits) - delay:
        raise RecordError(f"{len(inputs)} input samples for {len(bits)} bits delayed {delay} cycles")
    windows = len(bits) - length + 1 - skip
    if windows < 1:
        raise RecordError(f"{len(bits)} bits hold no window of {length} after cycle {skip}")
    output = moving_sinc2_means(bits, length)[skip:]
    reference = moving_sinc2_means(inputs, length)[skip - delay : skip - delay + windows]
    return output - reference


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", help="wrdata file (default: $SIGNOFF_DIR/dout.txt)")
    parser.add_argument("--enable-us", type=float, default=1.0)
    parser.add_argument("--skip", type=int, default=28, help="cycles before the mean (wake-up and settling)")
    parser.add_argument("--length", type=int, default=128)
    parser.add_argument("--expect", type=float, help="expected mean in full-scale units (default: $SIGNOFF_VIN)")
    args = parser.parse_args(argv)

    try:
        if args.expect is not None:
            expect = args.expect
        elif "SIGNOFF_VIN" in os.environ:
            expect = float(os.environ["SIGNOFF_VIN"])
        else:
            raise RecordError("no expected value: give --expect or SIGNOFF_VIN")
        record = args.record or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "dout.txt")
        time, clock, dout = read_record(record)
        bits = bitstream(time, clock, dout, args.enable_us * 1e-6, args.skip + args.length)
        mean = sinc2_mean(bits, args.skip, args.length)
    except (RecordError, ValueError) as error:
        print(f"dcmean: {error}", file=sys.stderr)
        return 1

    print(f"mean_fs = {mean:.6f}")
    print(f"expect_fs = {expect:.6f}")
    print(f"error_pct_fs = {abs(mean - expect) * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

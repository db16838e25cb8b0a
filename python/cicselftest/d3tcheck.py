"""D3T conversion check from an ngspice record of the whole modulator in test mode.

The record is written by `wrdata FILE v(clk) v(dout) v(da) v(db)`, with da and db
taken where the modulator sees them. Cycles are counted as in cicselftest.dcmean.
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from cicselftest.dcmean import (
    RecordError,
    clock_threshold,
    cycle_edges,
    read_columns,
    sample_levels,
    sinc2_mean,
)

BITS = 1024

# register index at da in cycle 0, read from the bench's waveforms
FIRST_INDEX = 0

# with b2 = 2 a1 a2 the loop equations give exactly v[n] = u[n-2] + (1 - z^-1)^2 e[n],
# where e[n] = v[n] - y2[n] / (a1 a2), so the loop passes u to v two cycles late
LOOP_DELAY = 2

# da and db are read in phase 1, while the sub-DCCs sample them
STIMULUS_FRACTION = 0.25
DOUT_FRACTION = 0.75


def read_record(path):
    time, waves = read_columns(path, 4)
    return time, waves[:, 0], waves[:, 1], waves[:, 2], waves[:, 3]


def read_pattern(path):
    """A register pattern, one 0 or 1 a line, as +-1."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such pattern file")
    entries = path.read_text().split()
    for number, entry in enumerate(entries, 1):
        if entry not in ("0", "1"):
            raise RecordError(f"{path}: entry {number} is {entry!r}, not 0 or 1")
    if len(entries) != BITS:
        raise RecordError(f"{path}: {len(entries)} entries, the register holds {BITS}")
    return np.array([1.0 if entry == "1" else -1.0 for entry in entries])


def logic_levels(levels, threshold, swing, name):
    """Levels as +-1. A level within a quarter of the swing from the threshold is undecided."""
    undecided = np.nonzero(np.abs(levels - threshold) < 0.25 * swing)[0]
    if len(undecided):
        cycle = int(undecided[0])
        raise RecordError(f"{name} is {levels[cycle]:.3f} V in cycle {cycle}, neither low nor high")
    return np.where(levels > threshold, 1.0, -1.0)


def cycle_values(time, clock, dout, da, db, start, cycles):
    """dout, da and db as +-1 in each of the first `cycles` cycles after start."""
    edges = cycle_edges(time, clock, start, cycles)
    threshold = clock_threshold(clock)
    swing = clock.max() - clock.min()
    values = {}
    for name, wave, fraction in (("dout", dout, DOUT_FRACTION), ("da", da, STIMULUS_FRACTION),
                                 ("db", db, STIMULUS_FRACTION)):
        levels = sample_levels(time, wave, edges, fraction)
        values[name] = logic_levels(levels, threshold, swing, name)
    return values["dout"], values["da"], values["db"]


def sequence_errors(da, db, pattern, tap, first, last, first_index=FIRST_INDEX):
    """Cycles from first to last - 1 where da leaves the pattern or db is not da delayed by tap."""
    cycles = np.arange(first, last)
    if first < 0 or last > len(da) or len(db) != len(da):
        raise RecordError(f"cycles {first} to {last - 1} are not all in the record of {len(da)} cycles")
    expected_da = pattern[(cycles + first_index) % BITS]
    expected_db = pattern[(cycles + first_index - tap) % BITS]
    wrong = (da[cycles] != expected_da) | (db[cycles] != expected_db)
    return int(np.count_nonzero(wrong))


def expected_mean(da, db, skip, length, delay=LOOP_DELAY):
    """sinc2 mean of the applied stimulus u = (da + db) / 2 over the window that reaches v after delay."""
    if skip < delay:
        raise RecordError(f"the window starts {skip} cycles in, before the loop delay of {delay}")
    stimulus = (np.asarray(da, dtype=float) + np.asarray(db, dtype=float)) / 2.0
    return sinc2_mean(stimulus, skip - delay, length)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", help="wrdata file (default: $SIGNOFF_DIR/d3t.txt)")
    parser.add_argument("--pattern", required=True, help="register pattern loaded into the bench")
    parser.add_argument("--tap", type=int, required=True, help="delay tap of db in cycles")
    parser.add_argument("--enable-us", type=float, default=1.0)
    parser.add_argument("--skip", type=int, default=28, help="cycles before the mean (wake-up and settling)")
    parser.add_argument("--settle", type=int, default=16, help="settling cycles just before the mean")
    parser.add_argument("--length", type=int, default=128)
    args = parser.parse_args(argv)
    if not 0 <= args.tap < 16:
        parser.error(f"tap {args.tap} is not 0 to 15")
    if not 0 <= args.settle <= args.skip:
        parser.error(f"settling cycles {args.settle} do not fit in the {args.skip} skipped")

    try:
        pattern = read_pattern(args.pattern)
        record = args.record or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "d3t.txt")
        time, clock, dout, da, db = read_record(record)
        cycles = args.skip + args.length
        bits, da_bits, db_bits = cycle_values(time, clock, dout, da, db, args.enable_us * 1e-6, cycles)
        errors = sequence_errors(da_bits, db_bits, pattern, args.tap, args.skip - args.settle, cycles)
        mean = sinc2_mean(bits, args.skip, args.length)
        expect = expected_mean(da_bits, db_bits, args.skip, args.length)
    except (RecordError, ValueError) as error:
        print(f"d3tcheck: {error}", file=sys.stderr)
        return 1

    print(f"sequence_errors = {errors}")
    print(f"mean_fs = {mean:.6f}")
    print(f"expect_fs = {expect:.6f}")
    print(f"error_pct_fs = {abs(mean - expect) * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

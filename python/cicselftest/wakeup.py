"""Enable edge to valid bitstream, from an ngspice record of the whole modulator.

The record is written by `wrdata FILE v(clk)` followed by the four nodes of each
integrator (outp, outn, vgp, vgn, first then second), the bias resistor node
and rst. Every node is read once a cycle, 15 ns before the rising clock edge,
where phase 2 has settled. The bitstream is valid from the first of those
reads that follows the fall of rst and after which every common mode stays
within 50 mV of its last read and the bias within 2% of its last read.
"""
import argparse
import os
import sys

import numpy as np

from cicselftest.dcmean import RecordError, read_columns, rising_edges

COMMON_MODE_V = 0.050
BIAS_FRACTION = 0.02
BIAS_FLOOR_V = 0.02
READ_BEFORE_EDGE = 15e-9
TAIL_CYCLES = 4
NODES = 11


def cycle_reads(time, waves, start):
    clock = waves[:, 0]
    if clock.max() - clock.min() < 0.5:
        raise RecordError("clock swing under 0.5 V")
    edges = rising_edges(time, clock, 0.5 * (clock.max() + clock.min()))
    edges = edges[edges > start + READ_BEFORE_EDGE]
    if len(edges) < TAIL_CYCLES + 2:
        raise RecordError(f"record holds {len(edges)} cycles after the enable")
    read_times = edges - READ_BEFORE_EDGE
    reads = np.column_stack([np.interp(read_times, time, waves[:, column]) for column in range(1, waves.shape[1])])
    return read_times, reads


def common_modes(reads):
    pairs = [(0, 1), (2, 3), (4, 5), (6, 7)]
    return np.column_stack([0.5 * (reads[:, a] + reads[:, b]) for a, b in pairs])


def valid_index(modes, bias, running):
    if bias[-1] < BIAS_FLOOR_V:
        raise RecordError(f"bias resistor at {bias[-1]:.4f} V at the end, the bias never started")
    inside = np.all(np.abs(modes - modes[-1]) <= COMMON_MODE_V, axis=1)
    inside &= np.abs(bias - bias[-1]) <= BIAS_FRACTION * bias[-1]
    inside &= running
    outside = np.nonzero(~inside)[0]
    index = 0 if len(outside) == 0 else outside[-1] + 1
    if index > len(inside) - TAIL_CYCLES:
        raise RecordError(f"still settling {len(inside) - index} cycles before the end of the record")
    return index


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", help="wrdata file (default: $SIGNOFF_DIR/wake.txt)")
    parser.add_argument("--enable-us", type=float, default=1.0)
    args = parser.parse_args(argv)

    try:
        record = args.record or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "wake.txt")
        time, waves = read_columns(record, NODES)
        start = args.enable_us * 1e-6
        read_times, reads = cycle_reads(time, waves, start)
        modes = common_modes(reads[:, :8])
        reset = reads[:, 9]
        running = reset < 0.5 * (waves[:, 0].max() + waves[:, 0].min())
        if not running[-1]:
            raise RecordError("rst is still high at the end of the record")
        index = valid_index(modes, reads[:, 8], running)
    except RecordError as error:
        print(f"wakeup: {error}", file=sys.stderr)
        return 1

    names = ("out1", "vg1", "out2", "vg2")
    for name, value in zip(names, modes[-1]):
        print(f"cm_{name}_v = {value:.4f}")
    print(f"bias_nres_v = {reads[-1, 8]:.4f}")
    print(f"valid_us = {(read_times[index] - start) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Reset length and phase timing from an ngspice record of the whole modulator.

The record is written by `wrdata FILE v(en) v(rst) v(p1) v(p2) v(p1d) v(p2d)`.
Edges are taken where a signal crosses half the supply. The reset length is
the count of phase-2 pulses that start after the enable edge and before rst
falls. The gaps run from the fall of one phase to the rise of the other, and
the delayed phases fall after their own phase, over every cycle after rst falls.
Once rst has fallen it must stay low until en falls, so every later rise of rst is
counted as a stray pulse.
"""
import argparse
import os
import sys

import numpy as np

from cicselftest.dcmean import RecordError, read_columns

SIGNALS = ("en", "rst", "p1", "p2", "p1d", "p2d")
MIN_CYCLES = 4


def crossings(time, wave, level, rising):
    above = wave > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def preceding(events, after):
    """For each time in `after`, the time since the latest event before it."""
    delays = []
    for moment in after:
        earlier = events[events < moment]
        if len(earlier):
            delays.append(moment - earlier[-1])
    return np.array(delays)


def reset_sequence(enable, rst_rises, rst_falls, p2_rises):
    """Phase-2 pulses from the enable to rst's fall, and rst's rises after that fall."""
    if len(enable) != 1:
        raise RecordError(f"en rises {len(enable)} times, once expected")
    falls = rst_falls[rst_falls > enable[0]]
    if not len(falls):
        raise RecordError("rst does not fall after the enable")
    release = falls[0]
    reset_cycles = int(np.count_nonzero((p2_rises > enable[0]) & (p2_rises < release)))
    stray = int(np.count_nonzero(rst_rises > release))
    return reset_cycles, release, stray


def hold(time, en, rst, p2):
    """Reset length, rst pulses after the release and phase-2 pulses after it."""
    supply = max(en.max(), rst.max(), p2.max())
    if supply < 1.0:
        raise RecordError(f"highest level in the record is {supply:.3f} V")
    half = 0.5 * supply
    p2_rises = crossings(time, p2, half, True)
    reset_cycles, release, stray = reset_sequence(crossings(time, en, half, True),
                                                  crossings(time, rst, half, True),
                                                  crossings(time, rst, half, False), p2_rises)
    return reset_cycles, stray, int(np.count_nonzero(p2_rises > release))


def measure(time, waves):
    signals = dict(zip(SIGNALS, waves.T))
    supply = max(wave.max() for wave in waves.T)
    if supply < 1.0:
        raise RecordError(f"highest level in the record is {supply:.3f} V")
    half = 0.5 * supply
    edge = {
        (name, rising): crossings(time, signals[name], half, rising)
        for name in SIGNALS
        for rising in (True, False)
    }

    reset_cycles, release, _ = reset_sequence(edge[("en", True)], edge[("rst", True)],
                                              edge[("rst", False)], edge[("p2", True)])

    def running(events):
        return events[events > release]

    gaps = np.concatenate([
        preceding(running(edge[("p1", False)]), running(edge[("p2", True)])),
        preceding(running(edge[("p2", False)]), running(edge[("p1", True)])),
    ])
    delays = np.concatenate([
        preceding(running(edge[("p1", False)]), running(edge[("p1d", False)])),
        preceding(running(edge[("p2", False)]), running(edge[("p2d", False)])),
    ])
    if len(gaps) < 2 * MIN_CYCLES or len(delays) < 2 * MIN_CYCLES:
        raise RecordError(f"{len(gaps)} gaps and {len(delays)} delayed falls after rst, {2 * MIN_CYCLES} of each needed")
    return reset_cycles, gaps, delays


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", help="wrdata file (default: $SIGNOFF_DIR/phases.txt)")
    parser.add_argument("--reset-cycles", type=int, help="fail unless the reset ran exactly this many cycles")
    parser.add_argument("--hold", action="store_true",
                        help="the record holds only v(en) v(rst) v(p2): count rst pulses after the release")
    parser.add_argument("--min-cycles", type=int, default=0,
                        help="with --hold, fail unless the record runs this many cycles after the release")
    args = parser.parse_args(argv)

    try:
        record = args.record or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "phases.txt")
        if args.hold:
            time, waves = read_columns(record, 3)
            reset_cycles, stray, cycles = hold(time, *waves.T)
            if cycles < args.min_cycles:
                raise RecordError(f"{cycles} cycles after rst fell, {args.min_cycles} needed")
        else:
            time, waves = read_columns(record, len(SIGNALS))
            reset_cycles, gaps, delays = measure(time, waves)
            signals = dict(zip(SIGNALS, waves.T))
            stray = hold(time, signals["en"], signals["rst"], signals["p2"])[1]
        if args.reset_cycles is not None and reset_cycles != args.reset_cycles:
            raise RecordError(f"rst stayed high for {reset_cycles} cycles, not {args.reset_cycles}")
    except RecordError as error:
        print(f"phases: {error}", file=sys.stderr)
        return 1

    print(f"reset_cycles = {reset_cycles}")
    print(f"rst_pulses = {stray}")
    if args.hold:
        print(f"cycles_after_release = {cycles}")
        return 0
    print(f"gap_min_ns = {gaps.min() * 1e9:.3f}")
    print(f"gap_max_ns = {gaps.max() * 1e9:.3f}")
    print(f"delayed_fall_min_ns = {delays.min() * 1e9:.3f}")
    print(f"delayed_fall_max_ns = {delays.max() * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

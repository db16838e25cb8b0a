"""D3T test program: the delay tap and the stored sine patterns for every test level.

The program is written once by this generator, from the encoder and the plan's ideal
loop, and every corner reads the same file. No reading of a D3T or analog SNDR, and no
corner's parameters, take part in it.
"""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cicselftest import encoder
from cicselftest.encoder import BITS, EncodingError

ROOT = Path(__file__).resolve().parents[2]
PROGRAM = ROOT / "testprogram" / "d3t_sine.txt"

LEVELS_DBFS = np.arange(-40.0, -5.0, 2.0)
PATTERNS = 4
TAPS = range(1, 16)
CYCLES = 1

# the plan's loop: a1, a2 and b2 with the reference as full scale
A1 = 0.2
A2 = 0.25
B2 = 0.1
Y1_LIMIT_FS = 0.8
SWING_PERIODS = 8

# a 0.3 FS tone beside a -6 dBFS sine costs the plan's loop 1 to 5 dB from 0.02 to 0.14
# of the clock and nothing from 0.17 up, so the tap keeps the filtered error small there
HARMFUL_BAND = (0.01, 0.2)

HEADER = (
    "# D3T test program, written by `python3 -m cicselftest.testprogram`; regenerate it, do not edit it\n"
    "# level_dbfs tap phase_rad pattern (1024 bits, bit 0 first, four bits a hex digit, most significant first)\n"
)


class ProgramError(Exception):
    pass


@dataclass(frozen=True)
class Pattern:
    bits: np.ndarray
    phase_rad: float


@dataclass(frozen=True)
class Level:
    level_dbfs: float
    tap: int
    patterns: tuple

    @property
    def amplitude_fs(self):
        return 10.0 ** (self.level_dbfs / 20.0)


def stimulus(bits, tap):
    """The loop input of one register period in D3T mode, (d[n] + d[n - tap]) / 2."""
    levels = encoder.to_levels(bits)
    return 0.5 * (levels + np.roll(levels, tap))


def band_power(error):
    """Power of one register period of `error` in the harmful band, FS^2."""
    power = np.abs(np.fft.fft(error) / len(error)) ** 2
    frequency = np.minimum(np.arange(len(error)), len(error) - np.arange(len(error))) / len(error)
    band = (frequency > HARMFUL_BAND[0]) & (frequency < HARMFUL_BAND[1])
    return float(power[band].sum())


def harmful_power(pattern, amplitude_fs, tap):
    """Power of the D3T stimulus less its sine in the harmful band."""
    ideal = encoder.sine(amplitude_fs, CYCLES, pattern.phase_rad)
    return band_power(stimulus(pattern.bits, tap) - ideal)


def ideal_swing(patterns, tap):
    """Largest |y1| in full scale of the plan's noiseless loop on the repeated stimulus."""
    u = np.array([np.tile(stimulus(p.bits, tap), SWING_PERIODS) for p in patterns])
    y1 = np.zeros(len(u))
    y2 = np.zeros(len(u))
    peak = np.zeros(len(u))
    for n in range(u.shape[1]):
        v = np.where(y2 > 0.0, 1.0, -1.0)
        y2 = y2 + A2 * y1 - B2 * v
        y1 = y1 + A1 * (u[:, n] - v)
        peak = np.maximum(peak, np.abs(y1))
    return float(peak.max())


def choose_tap(patterns, amplitude_fs):
    """The tap whose filtered stimulus leaves the least error in the harmful band,
    among those that keep the plan's y1 within its limit."""
    scores = []
    for tap in TAPS:
        power = np.mean([harmful_power(p, amplitude_fs, tap) for p in patterns])
        scores.append((power, tap))
    for power, tap in sorted(scores):
        if ideal_swing(patterns, tap) <= Y1_LIMIT_FS:
            return tap
    raise ProgramError(f"no tap keeps the plan's y1 within {Y1_LIMIT_FS} FS at {20 * np.log10(amplitude_fs):.0f} dBFS")


def generate_level(level_dbfs):
    found = encoder.sine_candidates(level_dbfs, PATTERNS, CYCLES)
    patterns = tuple(Pattern(bits=e.bits, phase_rad=e.phase_rad) for e in found)
    tap = choose_tap(patterns, 10.0 ** (level_dbfs / 20.0))
    return Level(level_dbfs=float(level_dbfs), tap=tap, patterns=patterns)


def generate():
    return [generate_level(level) for level in LEVELS_DBFS]


# file

def to_hex(bits):
    digits = np.asarray(bits, dtype=np.uint8).reshape(-1, 4) @ np.array([8, 4, 2, 1])
    return "".join(f"{digit:x}" for digit in digits)


def from_hex(text):
    if len(text) != BITS // 4 or any(c not in "0123456789abcdef" for c in text):
        raise ProgramError(f"a pattern must be {BITS // 4} lower-case hex digits")
    digits = np.array([int(c, 16) for c in text])
    return ((digits[:, None] >> np.array([3, 2, 1, 0])) & 1).astype(np.uint8).reshape(-1)


def format_program(program):
    lines = [HEADER]
    for level in program:
        for pattern in level.patterns:
            lines.append(f"{level.level_dbfs:.1f} {level.tap} {pattern.phase_rad:.9f} {to_hex(pattern.bits)}\n")
    return "".join(lines)


def read(path=PROGRAM):
    """The program in `path`, checked against the levels, taps and pattern count it must hold."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ProgramError(f"cannot read the test program {path}: {error.strerror}") from None

    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 4:
                raise ValueError
            level, tap, phase = float(fields[0]), int(fields[1]), float(fields[2])
            bits = from_hex(fields[3])
        except (ValueError, ProgramError):
            raise ProgramError(f"{path}, line {number}: not 'level tap phase pattern'") from None
        if tap not in TAPS or not np.isfinite(phase):
            raise ProgramError(f"{path}, line {number}: tap {tap} or phase {phase} out of range")
        rows.setdefault(level, []).append((tap, Pattern(bits=bits, phase_rad=phase)))

    program = []
    for level in LEVELS_DBFS:
        entries = rows.pop(float(level), [])
        if len(entries) != PATTERNS:
            raise ProgramError(f"{path}: {len(entries)} patterns at {level:.0f} dBFS, {PATTERNS} needed")
        taps = {tap for tap, _ in entries}
        if len(taps) != 1:
            raise ProgramError(f"{path}: more than one tap at {level:.0f} dBFS")
        program.append(Level(level_dbfs=float(level), tap=taps.pop(), patterns=tuple(p for _, p in entries)))
    if rows:
        raise ProgramError(f"{path}: levels outside the program: {sorted(rows)}")
    return program


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cicselftest.testprogram",
                                     description="Write the D3T test program.")
    parser.add_argument("--out", default=str(PROGRAM), help=f"program file (default {PROGRAM.relative_to(ROOT)})")
    args = parser.parse_args(argv)
    try:
        program = generate()
    except (EncodingError, ProgramError) as error:
        print(f"testprogram: {error}", file=sys.stderr)
        return 1
    try:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(format_program(program))
    except OSError as error:
        print(f"testprogram: cannot write {args.out}: {error.strerror}", file=sys.stderr)
        return 1
    for level in program:
        print(f"{level.level_dbfs:.0f} dBFS: tap {level.tap}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

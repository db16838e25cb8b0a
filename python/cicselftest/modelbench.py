"""Command bench `model`: the whole modulator on transistors at a DC input.

signoff runs this once for each corner, input and mismatch sample. The deck
benches/modulator_dc.sp is run behind $SIGNOFF_HEADER and $SIGNOFF_NETLIST in
$SIGNOFF_DIR, and its bitstream gives the transistor DC error.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from cicselftest import phases
from cicselftest.phases import crossings
from cicselftest.dcmean import RecordError, bitstream, read_columns, read_record, sinc2_mean

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "modulator_dc.sp"
ENABLE_S = 1e-6
SKIP_CYCLES = 22
PERIOD_S = 976.5625e-9
RESET_CYCLES = 3
MEAN_CYCLES = 128


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this through signoff")
    return value


def inline(path, seen=()):
    """The deck with every .include replaced by its file, read relative to the including file."""
    path = Path(path).resolve()
    if path in seen:
        raise BenchError(f"{path}: included twice")
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            lines.extend(inline(path.parent / match.group(1).strip("\"'"), seen + (path,)))
        else:
            lines.append(line)
    return lines


def subcircuits(lines):
    return {line.split()[1].lower() for line in lines if re.match(r"\s*\.subckt\s", line, re.IGNORECASE)}


def without(lines, names):
    """The lines less the .subckt blocks named, which signoff's netlist supplies."""
    kept, skipping = [], False
    for line in lines:
        if re.match(r"\s*\.subckt\s", line, re.IGNORECASE) and line.split()[1].lower() in names:
            skipping = True
        elif not skipping:
            kept.append(line)
        elif re.match(r"\s*\.ends\b", line, re.IGNORECASE):
            skipping = False
    return kept


def write_deck(directory, header, netlist):
    supplied = subcircuits(Path(netlist).read_text().splitlines())
    body = without(inline(DECK), supplied)
    title, rest = body[0], body[1:]
    if rest and rest[-1].strip().lower() == ".end":
        rest = rest[:-1]
    deck = [title, f".include {header}", f".include {netlist}", *rest, ".end"]
    path = Path(directory) / "modulator_dc.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def simulate(deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode}; see {log}")
    for line in text.splitlines():
        if re.match(r"\s*error\b", line, re.IGNORECASE) or "timestep too small" in line.lower():
            raise BenchError(f"ngspice reported: {line.strip()} ({log})")
    return text


def printed(text, name):
    values = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"the deck printed {len(values)} values of {name}, one expected")
    return float(values[0])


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
    deck = write_deck(directory, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
    text = simulate(deck)

    # a miscounted reset means the run did not follow the design's sequence
    time, waves = read_columns(Path(directory) / "phases.txt", len(phases.SIGNALS))
    reset_cycles = phases.measure(time, waves)[0]
    if reset_cycles != RESET_CYCLES:
        raise BenchError(f"rst stayed high for {reset_cycles} cycles, not {RESET_CYCLES}")

    time, clock, dout = read_record(Path(directory) / "dout.txt")
    bits = bitstream(time, clock, dout, ENABLE_S, SKIP_CYCLES + MEAN_CYCLES)
    mean = sinc2_mean(bits, SKIP_CYCLES, MEAN_CYCLES)

    time, waves = read_columns(Path(directory) / "summing.txt", 3)
    offset = summing_offset(time, *waves.T, ENABLE_S + SKIP_CYCLES * PERIOD_S)
    return mean, printed(text, "y1_mean_mv"), offset


def main():
    try:
        directory = environment("SIGNOFF_DIR")
        if "SIGNOFF_VIN" not in os.environ:
            raise BenchError("no SIGNOFF_VIN: the behavioural model and its SNDR figures are not built yet")
        vin = float(os.environ["SIGNOFF_VIN"])
        mean, y1_mean_mv, offset = transistor_dc(directory, vin)
    except (BenchError, RecordError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"transistor_mean_fs = {mean:.6f}")
    print(f"vin_fs = {vin:.6f}")
    print(f"y1_mean_mv = {y1_mean_mv:.4f}")
    print(f"ota1_offset_mv = {offset * 1e3:.4f}")
    print(f"transistor_dc_error_pct_fs = {abs(mean - vin) * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

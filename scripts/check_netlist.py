"""Fail on an xschem netlist whose device pin missed its wire.

xschem names an unlabelled net netN. A netN that appears once is a
terminal that no wire reached.
"""
import re
import sys
from collections import Counter
from pathlib import Path


def lonely_nets(text):
    counts = Counter()
    for line in text.splitlines():
        if not line or line[0] in "*.":
            continue
        counts.update(re.findall(r"\bnet\d+\b", line))
    return sorted(net for net, count in counts.items() if count == 1)


def main(paths):
    failed = False
    for path in paths:
        text = Path(path).read_text()
        if ".subckt" not in text or ".ends" not in text:
            print(f"{path}: no .subckt or .ends line")
            failed = True
        nets = lonely_nets(text)
        if nets:
            print(f"{path}: unconnected pins on {', '.join(nets)}")
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Table of figures from the command logs of a `signoff sim` folder, one row a run."""
import argparse
import sys
from pathlib import Path


def read_figures(path):
    figures = {}
    for line in path.read_text().splitlines():
        name, sep, value = line.partition(" = ")
        if not sep:
            continue
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            continue
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a bench's folder, e.g. build/mismatch/spec/model")
    parser.add_argument("figures", nargs="+", help="printed names to tabulate")
    args = parser.parse_args(argv)

    logs = sorted(Path(args.folder).glob("*/command.log")) or sorted(Path(args.folder).glob("*/run.log"))
    if not logs:
        print(f"run_table: no command.log or run.log under {args.folder}", file=sys.stderr)
        return 1
    print("| run | " + " | ".join(args.figures) + " |")
    print("|---" * (len(args.figures) + 1) + "|")
    status = 0
    for log in logs:
        figures = read_figures(log)
        cells = []
        for name in args.figures:
            if name in figures:
                cells.append(f"{figures[name]:.4g}")
            else:
                cells.append("missing")
                status = 1
        print(f"| {log.parent.name} | " + " | ".join(cells) + " |")
    return status


if __name__ == "__main__":
    sys.exit(main())

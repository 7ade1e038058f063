#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# compare_runs.py  --  figures of one bench from several signoff sim logs
# ------------------------------------------------------------------------------
"""Prints the figures that signoff sim printed for one bench and corner in each
log, side by side, with the difference of the last log from the first."""

import argparse
import math
import re
import sys
from pathlib import Path


class CompareError(Exception):
    """A log that holds no figures of the bench, or holds them garbled."""


def read_figures(path, bench, corner):
    """{name: value} of the line 'BENCH CORNER: name=value, ...' and the CPU
    seconds of a 'cpu_s = N' line, if any."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: no such log")
    text = path.read_text()
    lines = re.findall(rf"^{re.escape(bench)} {re.escape(corner)}: (.*)$", text, re.M)
    if len(lines) != 1:
        raise CompareError(f"{path}: {len(lines)} lines of figures of {bench} at {corner}, one expected")

    figures = {}
    for item in lines[0].split(", "):
        name, equals, number = item.partition("=")
        if not equals or not re.fullmatch(r"[a-z0-9_]+", name):
            raise CompareError(f"{path}: unreadable figure '{item}'")
        # a measure that found no event is printed as none
        if number == "none":
            figures[name] = None
            continue
        try:
            figures[name] = float(number)
        except ValueError:
            raise CompareError(f"{path}: {name} is not a number ('{number}')") from None
        if not math.isfinite(figures[name]):
            raise CompareError(f"{path}: {name} is not finite")

    cpu = re.findall(r"^cpu_s = ([0-9.]+)$", text, re.M)
    if cpu:
        figures["cpu_s"] = float(cpu[-1])
    return figures


def table(runs, bench, corner):
    """Text table of the figures of every run, in the first run's order."""
    figures = [(label, read_figures(path, bench, corner)) for label, path in runs]
    names = list(figures[0][1])
    for label, values in figures[1:]:
        missing = [name for name in names if name not in values]
        if missing:
            raise CompareError(f"{label} lacks {', '.join(missing)}")

    width = max(len(name) for name in names)
    labels = [label for label, _ in figures]
    lines = [f"{'figure':<{width}}  " + "  ".join(f"{label:>12}" for label in labels) + f"  {'difference':>12}"]
    for name in names:
        values = [run[name] for _, run in figures]
        cells = [f"{'none':>12}" if value is None else f"{value:12.5g}" for value in values]
        known = values[0] is not None and values[-1] is not None
        difference = f"{values[-1] - values[0]:12.4g}" if known else f"{'':>12}"
        lines.append(f"{name:<{width}}  " + "  ".join(cells) + f"  {difference}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench")
    parser.add_argument("corner")
    parser.add_argument("runs", nargs="+", metavar="LABEL=LOG")
    arguments = parser.parse_args(argv)

    runs = []
    for run in arguments.runs:
        label, equals, path = run.partition("=")
        if not equals or not label or not path:
            print(f"compare_runs: '{run}' is not LABEL=LOG", file=sys.stderr)
            return 2
        runs.append((label, path))
    try:
        print(table(runs, arguments.bench, arguments.corner))
    except CompareError as error:
        print(f"compare_runs: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

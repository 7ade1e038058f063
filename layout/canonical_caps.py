#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# canonical_caps.py  --  repeatable order and rounding of extracted capacitors
# ------------------------------------------------------------------------------
"""Rewrite the capacitors of an extracted netlist in a fixed order and rounding.

Magic writes the coupling capacitors of the same layout in a different order
from one run to the next, with a few values moved in the sixth digit. ngspice
numbers its nodes in the order of the netlist, so two builds of the same
layout gave different round-off, and the regulator's loop at fast amplified it
into different results. The capacitors are sorted by their node pair and
rounded to four significant digits, so every build gives the same file.
"""
import argparse
import sys
from pathlib import Path

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
DIGITS = 4


class NetlistError(Exception):
    pass


def farads(text):
    if text and text[-1].lower() in SCALE:
        number, scale = text[:-1], SCALE[text[-1].lower()]
    else:
        number, scale = text, 1.0
    try:
        return float(number) * scale
    except ValueError:
        raise NetlistError(f"unreadable capacitance {text!r}") from None


def canonical(text):
    lines = text.splitlines()
    capacitors, others, first = [], [], None
    for number, line in enumerate(lines):
        if line[:1].upper() != "C":
            others.append(line)
            continue
        body, _, comment = line.partition("$")
        words = body.split()
        if len(words) != 4:
            raise NetlistError(f"line {number + 1}: expected 'C name node node value', got {line!r}")
        if first is None:
            first = len(others)
        low, high = sorted(words[1:3])
        capacitors.append((low, high, float(f"{farads(words[3]):.{DIGITS - 1}e}"), comment.strip()))
    if not any(line.strip().lower() == ".ends" for line in others):
        raise NetlistError("no .ends line")
    if not capacitors:
        return text

    capacitors.sort()
    written = []
    for index, (low, high, value, comment) in enumerate(capacitors):
        line = f"C{index} {low} {high} {value:.{DIGITS - 1}e}"
        written.append(f"{line} $ {comment}" if comment else line)
    return "\n".join(others[:first] + written + others[first:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlist", help="extracted netlist, rewritten in place")
    arguments = parser.parse_args(argv)
    path = Path(arguments.netlist)
    try:
        path.write_text(canonical(path.read_text()))
    except (OSError, NetlistError) as error:
        print(f"error: canonical_caps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

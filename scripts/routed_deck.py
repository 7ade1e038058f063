#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# routed_deck.py  --  routed output delays on the controller's digital nodes
# ------------------------------------------------------------------------------
"""Rewrites a run-time copy of ip/dcm_regulator.spice so that every output of
the controller reaches its dac_bridge through a d_buffer with that output's
routed delay, as flow/routed.tcl wrote it for one corner."""

import argparse
import math
import re
import sys
from pathlib import Path

# digital node of the regulator netlist to the controller's port
PORTS = [
    (re.compile(r"phase_clk(\d+)_d"), "phase_clk[{}]"),
    (re.compile(r"word(\d+)_d"), "word[{}]"),
    (re.compile(r"trim_(target|lower|upper)(\d+)_d"), "trim_{}[{}]"),
    (re.compile(r"cal_d"), "cal"),
    (re.compile(r"ready_d"), "ready"),
    (re.compile(r"source_en_d"), "clamp_source_en"),
    (re.compile(r"sink_en_d"), "clamp_sink_en"),
]


class DeckError(Exception):
    """A netlist or delay file that cannot be read as expected."""


def read_delays(path):
    """{port: delay in ns} of a delay file, one 'port delay' line each."""
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{path}: no such delay file")
    delays = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            port, value = words[0], float(words[1])
        except (IndexError, ValueError):
            raise DeckError(f"{path}:{number}: unreadable line '{line.strip()}'") from None
        if len(words) != 2 or not math.isfinite(value) or value <= 0.0:
            raise DeckError(f"{path}:{number}: a delay must be one positive number")
        delays[port] = value
    if not delays:
        raise DeckError(f"{path}: no delays")
    return delays


def port_of(node):
    for pattern, port in PORTS:
        match = pattern.fullmatch(node)
        if match:
            return port.format(*match.groups())
    raise DeckError(f"controller output {node} has no port")


def rewrite(text, delays):
    """The netlist with the controller's outputs renamed and delayed."""
    match = re.search(r"^acontrol\s+\[[^\]]*\]\s*\n?\+?\s*\[([^\]]*)\]\s*null\s+controller", text, re.M)
    if not match:
        raise DeckError("no acontrol instance with [inputs] [outputs] null controller")
    nodes = match.group(1).replace("+", " ").split()
    if len(nodes) != 39:
        raise DeckError(f"the controller has {len(nodes)} outputs, 39 expected")

    lines = ["", "* routed output delays of the controller (scripts/routed_deck.py)"]
    for node in nodes:
        port = port_of(node)
        if port not in delays:
            raise DeckError(f"no routed delay for {port}")
        name = node[:-2]
        lines.append(f"adelay_{name} {name}_r {node} delay_{name}")
        lines.append(f".model delay_{name} d_buffer (rise_delay={delays[port] * 1e-9:.4e} "
                     f"fall_delay={delays[port] * 1e-9:.4e} input_load=1e-15)")

    outputs = match.group(1)
    renamed = re.sub(r"(\w+)_d\b", r"\1_r", outputs)
    start, end = match.span(1)
    text = text[:start] + renamed + text[end:]

    ending = re.search(r"^\.ends\b", text, re.M)
    if not ending:
        raise DeckError("no .ends after the controller")
    return text[:ending.start()] + "\n".join(lines) + "\n\n" + text[ending.start():]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlist", help="copy of ip/dcm_regulator.spice, rewritten in place")
    parser.add_argument("delays", help="CORNER.delays of flow/routed.tcl")
    arguments = parser.parse_args(argv)

    path = Path(arguments.netlist)
    try:
        if not path.is_file():
            raise DeckError(f"{path}: no such netlist")
        path.write_text(rewrite(path.read_text(), read_delays(arguments.delays)))
    except DeckError as error:
        print(f"routed_deck: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

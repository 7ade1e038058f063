#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# controller_power.py  --  OpenSTA power of the routed controller
# ------------------------------------------------------------------------------
"""OpenSTA power of the routed controller over a window of a VCD."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------
ROOT        = Path(__file__).resolve().parent.parent
ROUTED      = ROOT / "build" / "flow" / "routed"
NETLIST     = ROUTED / "dcm_controller.v"
PDK_ROOT    = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY     = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
PERIOD_NS   = 5.0
MASTER_FS   = 5e6       # one master cycle, fs
LOAD_PF     = 0.02      # every output, wire to the phases and bridges
UNIT_DELAY  = "#0.1"    # ns, clock to output of the kit's flop models

# nearest sky130_fd_sc_hd view of each corner of the regulator
LIBERTY = {
    "tt":   "sky130_fd_sc_hd__tt_025C_1v80.lib",
    "slow": "sky130_fd_sc_hd__ss_n40C_1v76.lib",
    "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib",
}

TIMESCALE = {"s": 1e15, "ms": 1e12, "us": 1e9, "ns": 1e6, "ps": 1e3, "fs": 1.0}


class PowerError(Exception):
    """An input or a tool run that gives no valid figure."""


# ------------------------------------------------------------------------------
# VCD reading
# ------------------------------------------------------------------------------

def read_vcd(path, wanted):
    """Return (signals, end_fs): {dotted name: [(time_fs, value)]} for every
    scalar variable whose own name is in wanted, and the last time stamp."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PowerError(f"cannot read VCD {path}: {error.strerror}") from None

    if "$enddefinitions" not in text:
        raise PowerError(f"garbled VCD {path}: no $enddefinitions")
    header, body = text.split("$enddefinitions", 1)
    body = body.split("$end", 1)[1] if "$end" in body else ""
    body = re.sub(r"\$comment.*?\$end", " ", body, flags=re.S)

    match = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", header)
    if not match:
        raise PowerError(f"garbled VCD {path}: no readable $timescale")
    unit_fs = int(match.group(1)) * TIMESCALE[match.group(2)]

    scope = []
    codes = {}
    for statement in re.findall(r"\$(\w+)(.*?)\$end", header, re.S):
        keyword, words = statement[0], statement[1].split()
        if keyword == "scope":
            if len(words) < 2:
                raise PowerError(f"garbled VCD {path}: bad $scope")
            scope.append(words[1])
        elif keyword == "upscope":
            if not scope:
                raise PowerError(f"garbled VCD {path}: unbalanced $upscope")
            scope.pop()
        elif keyword == "var":
            if len(words) < 4:
                raise PowerError(f"garbled VCD {path}: bad $var")
            size, code, name = words[1], words[2], words[3]
            if name in wanted and size == "1":
                codes.setdefault(code, []).append(".".join(scope + [name]))

    signals = {name: [] for names in codes.values() for name in names}
    time = 0
    tokens = body.split()
    index = 0
    while index < len(tokens):
        token = tokens[index]
        head = token[0]
        if head == "#":
            try:
                time = int(token[1:]) * unit_fs
            except ValueError:
                raise PowerError(f"garbled VCD {path}: bad time stamp {token}") from None
        elif head in "01xXzZ":
            for name in codes.get(token[1:], ()):
                signals[name].append((time, token[0].lower()))
        elif head in "bBrR":
            index += 1
            if index >= len(tokens):
                raise PowerError(f"garbled VCD {path}: vector value without a code")
        elif head == "$":
            pass
        else:
            raise PowerError(f"garbled VCD {path}: unexpected token {token[:20]}")
        index += 1
    return signals, time


def find_scope(signals, ports, scope):
    """Pick the scope that declares every port; return {port: changes}."""
    scopes = {}
    for name, changes in signals.items():
        path, _, port = name.rpartition(".")
        scopes.setdefault(path, {})[port] = changes

    if scope is not None:
        candidates = [scope] if scope in scopes else []
    else:
        candidates = sorted((path for path, found in scopes.items()
                             if all(port in found for port in ports)),
                            key=lambda path: path.count("."))
    if not candidates:
        raise PowerError("no scope of the VCD declares every input of the netlist ("
                         + ", ".join(ports) + ")")
    found = scopes[candidates[0]]
    missing = [port for port in ports if port not in found]
    if missing:
        raise PowerError(f"scope {candidates[0]} lacks " + ", ".join(missing))
    return {port: found[port] for port in ports}


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def read_ports(netlist):
    """Return (module, inputs, outputs) of the netlist's single module."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise PowerError(f"cannot read netlist {netlist}: {error.strerror}") from None

    modules = re.findall(r"^\s*module\s+(\w+)", text, re.M)
    if len(modules) != 1:
        raise PowerError(f"netlist {netlist} must hold exactly one module")
    inputs = re.findall(r"^\s*input\s+(\[[^\]]*\]\s*)?(\w+)\s*;", text, re.M)
    outputs = re.findall(r"^\s*output\s+(\[[^\]]*\]\s*)?(\w+)\s*;", text, re.M)
    if not inputs:
        raise PowerError(f"netlist {netlist} has no inputs")
    vectors = [name for width, name in inputs if width]
    if vectors:
        raise PowerError("vector inputs cannot be replayed: " + ", ".join(vectors))
    return modules[0], [name for _, name in inputs], [name for _, name in outputs]


# ------------------------------------------------------------------------------
# Gate-level replay
# ------------------------------------------------------------------------------
# An RTL or d_cosim dump names few nets of the netlist, and OpenSTA then
# treats every gated clock as free-running. The dump's inputs are therefore
# replayed from time zero into the netlist, whose own dump annotates every pin.

def write_replay(path, module, inputs, changes, start_fs, stop_fs):
    """Write a testbench that drives the recorded inputs into the netlist and
    dumps every net of it over the window."""
    events = sorted((time, port, value)
                    for port in inputs for time, value in changes[port]
                    if time <= stop_fs)
    lines = ["`timescale 1ns / 1fs", "module power_replay;"]
    lines += [f"    reg {port} = 1'bx;" for port in inputs]
    lines.append(f"    {module} dut (" + ", ".join(f".{port}({port})" for port in inputs) + ");")
    lines.append("    initial begin")
    now = 0
    for time, port, value in events:
        if time > now:
            lines.append(f"        #{(time - now) * 1e-6:.6f};")
            now = time
        lines.append(f"        {port} = 1'b{value};")
    lines.append("    end")
    lines.append("    initial begin")
    lines.append(f"        #{start_fs * 1e-6:.6f};")
    lines.append('        $dumpfile("gate.vcd");')
    lines.append("        $dumpvars(0, dut);")
    lines.append(f"        #{(stop_fs - start_fs) * 1e-6:.6f};")
    lines.append("        $finish;")
    lines.append("    end")
    lines.append("endmodule")
    Path(path).write_text("\n".join(lines) + "\n")


def run(command, folder, what):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise PowerError(f"{command[0]} is not on PATH") from None
    if result.returncode != 0:
        raise PowerError(f"{what} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def replay(folder, netlist, module, inputs, outputs, changes, start_fs, stop_fs):
    write_replay(folder / "replay.v", module, inputs, changes, start_fs, stop_fs)
    models = LIBRARY / "verilog"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", f"-DUNIT_DELAY={UNIT_DELAY}",
         "-s", "power_replay", "-o", "replay.vvp", "replay.v", str(netlist),
         str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v")],
        folder, "compiling the gate-level replay")
    run(["vvp", "-n", "replay.vvp"], folder, "the gate-level replay")

    gate = folder / "gate.vcd"
    if not gate.exists():
        raise PowerError("the gate-level replay wrote no VCD")
    signals, _ = read_vcd(gate, set(outputs))
    unknown = sorted({name.rpartition(".")[2] for name, values in signals.items()
                      for _, value in values if value in "xz"})
    if unknown:
        raise PowerError("netlist outputs are unknown in the window ("
                         + ", ".join(unknown[:6])
                         + "); the VCD must start with the controller in reset")
    return gate


# ------------------------------------------------------------------------------
# OpenSTA
# ------------------------------------------------------------------------------
def report_power(folder, netlist, module, liberty, gate, spef=None):
    script = folder / "power.tcl"
    script.write_text("\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {netlist}",
        f"link_design {module}",
        f"read_spef {spef}" if spef else "",
        f"create_clock -name clk -period {PERIOD_NS} [get_ports clk]",
        f"set_load {LOAD_PF} [all_outputs]",
        f"read_vcd -scope power_replay/dut {gate}",
        "report_activity_annotation",
        "report_power -digits 6",
        "",
    ]))
    text = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], folder, "OpenSTA")
    unread = [line for line in text.splitlines() if line.startswith("Warning") and ".spef" in line]
    if unread:
        raise PowerError("OpenSTA did not read the parasitics cleanly: " + unread[0])
    match = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M)
    if not match:
        raise PowerError("OpenSTA printed no power total:\n" + text[-2000:])
    return float(match.group(4)), text


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def controller_power(vcd, start_ns, stop_ns, corner, netlist=NETLIST, scope=None,
                     keep=None, spef=None):
    """Return (milliwatts, OpenSTA report) for the window [start_ns, stop_ns].
    The wires count only where a SPEF of the netlist is given."""
    if corner not in LIBERTY:
        raise PowerError(f"unknown corner {corner}; known: " + ", ".join(LIBERTY))
    liberty = LIBRARY / "lib" / LIBERTY[corner]
    if not liberty.exists():
        raise PowerError(f"Liberty view {liberty} is missing")
    if not stop_ns > start_ns >= 0.0:
        raise PowerError(f"bad window {start_ns} to {stop_ns} ns")

    netlist = Path(netlist).resolve()
    if spef is not None and not Path(spef).is_file():
        raise PowerError(f"parasitics {spef} are missing (make flow)")
    module, inputs, outputs = read_ports(netlist)
    if "clk" not in inputs:
        raise PowerError("the netlist has no clk input")
    signals, end_fs = read_vcd(vcd, set(inputs))
    changes = find_scope(signals, inputs, scope)
    start_fs, stop_fs = start_ns * 1e6, stop_ns * 1e6
    # The dump ends at its last change, and the clock changes every 2.5 ns, so a
    # dump that reaches within one master cycle of the window's end covers it.
    if end_fs < stop_fs - MASTER_FS:
        raise PowerError(f"the VCD ends at {end_fs * 1e-6:g} ns, before the window ends")

    folder = Path(keep).resolve() if keep else Path(tempfile.mkdtemp(prefix="controller_power_"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        gate = replay(folder, netlist, module, inputs, outputs, changes, start_fs, stop_fs)
        watts, report = report_power(folder, netlist, module, liberty, gate, spef)
    finally:
        if not keep:
            shutil.rmtree(folder, ignore_errors=True)
    return watts * 1e3, report


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("vcd")
    parser.add_argument("--start", type=float, required=True, help="window start, ns")
    parser.add_argument("--stop", type=float, required=True, help="window end, ns")
    parser.add_argument("--corner", required=True, help="tt, slow or fast")
    parser.add_argument("--netlist", help="gate netlist (default: the routed one, with its SPEF)")
    parser.add_argument("--spef", help="parasitics of the netlist")
    parser.add_argument("--scope", help="dotted VCD scope of the controller")
    parser.add_argument("--keep", help="folder that keeps the replay and reports")
    parser.add_argument("--report", action="store_true", help="print the OpenSTA report")
    args = parser.parse_args(argv)

    netlist, spef = args.netlist, args.spef
    if netlist is None:
        netlist, spef = NETLIST, spef or ROUTED / f"{args.corner}.spef"
    try:
        milliwatts, report = controller_power(args.vcd, args.start, args.stop, args.corner,
                                              netlist, args.scope, args.keep, spef)
    except PowerError as error:
        print(f"controller_power: {error}", file=sys.stderr)
        return 1
    if args.report:
        print(report)
    print(f"controller_mw = {milliwatts:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

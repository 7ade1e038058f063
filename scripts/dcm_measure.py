#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# dcm_measure.py  --  ripple, median, power and settling from bench data
# ------------------------------------------------------------------------------
"""Figures of the regulator's whole-circuit benches.

Each bench writes its vectors with ngspice's wrdata (one time column, names in
the first line) into its run folder. This script reads that file and prints
each figure as `name = value`, or `name = failed` where the run cannot show it.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tables import read_columns  # noqa: E402

TARGET = 0.700          # V
PERIOD = 20e-9          # phase period, s
MASTER = 5e-9           # master clock period, s
STEP = 10e-12           # resampling grid, s
SETTLE_WINDOW = 100e-9  # median window of the start-up figure, s
SETTLE_BAND = 10e-3     # V
RECOVERY_WINDOW = 20e-9 # median window of the recovery figures, s
CLAMP_AFTER_READY = 20e-9  # s
READY_PEAK_WINDOW = 100e-9  # s


class MeasureError(Exception):
    """The data is missing or garbled, so no figure can be trusted."""


class NotShown(MeasureError):
    """The run is sound but does not show this figure (it is printed as failed)."""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def short_name(name):
    """v(xdut.above_lower) -> v_above_lower, i(vmeas_vin) -> i_vin, others in lower case."""
    match = re.fullmatch(r"([vi])\((?:vmeas_)?([\w.]+)\)", name.lower())
    return f"{match[1]}_{match[2].split('.')[-1]}" if match else name.lower()


def read_wrdata(path):
    """{name: array} from a wrdata file written with wr_singlescale and wr_vecnames."""
    names, table = read_columns(path, MeasureError, least_rows=2)
    return {short_name(name): table[:, column] for column, name in enumerate(names)}


def vector(data, name):
    try:
        return data[name.lower()]
    except KeyError:
        raise MeasureError(f"the data has no vector {name}; it has {', '.join(sorted(data))}") from None


# ------------------------------------------------------------------------------
# Resampling, ripple and median
# ------------------------------------------------------------------------------

def resample(time, value, start, stop, step=STEP):
    """The waveform on a uniform grid from start to stop, by linear interpolation."""
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    if start < time[0] - step / 2 or stop > time[-1] + step / 2:
        raise MeasureError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the run "
                           f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    count = int(round((stop - start) / step))
    grid = start + step * np.arange(count)
    return grid, np.interp(grid, time, value)


def whole_periods(start, stop, period=PERIOD):
    periods = (stop - start) / period
    if periods < 1 or abs(periods - round(periods)) > 1e-6:
        raise MeasureError(f"window of {(stop - start) * 1e9:.4f} ns is not a whole number of "
                           f"{period * 1e9:g} ns periods")
    return int(round(periods))


def ripple_and_median(time, value, start, stop):
    """The 1% to 99% band and the median of the output resampled over whole phase periods."""
    whole_periods(start, stop)
    _, samples = resample(time, value, start, stop)
    low, middle, high = np.percentile(samples, [1, 50, 99])
    return high - low, middle


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def mean_power(time, volts, amps, start, stop):
    """Average of volts * amps over the window (amps into the IP's pin)."""
    grid, power = resample(time, volts * amps, start, stop)
    return float(np.mean(power))


def input_power(data, start, stop, pins):
    """Average power into the IP through every named pin: {pin: watts}."""
    time = vector(data, "time")
    return {pin: mean_power(time, vector(data, f"v_{pin}"), vector(data, f"i_{pin}"), start, stop)
            for pin in pins}


def efficiency(output_watts, input_watts):
    if input_watts <= 0:
        raise MeasureError(f"input power {input_watts:g} W is not positive")
    if output_watts < 0:
        raise MeasureError(f"output power {output_watts:g} W is negative")
    return output_watts / input_watts


# ------------------------------------------------------------------------------
# Events
# ------------------------------------------------------------------------------

def crossings(time, value, level, rising):
    """Times at which the waveform crosses level in one direction, interpolated."""
    above = value > level
    found = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    share = (level - value[found]) / (value[found + 1] - value[found])
    return time[found] + share * (time[found + 1] - time[found])


def load_steps(time, load, low, high):
    """The start of the one rising and the one falling load step between two levels."""
    middle = (low + high) / 2
    up, down = crossings(time, load, middle, True), crossings(time, load, middle, False)
    if len(up) != 1 or len(down) != 1 or down[0] < up[0]:
        raise MeasureError(f"expected one step up then one step down through {middle * 1e3:g} mA, "
                           f"found {len(up)} up and {len(down)} down")
    rise = crossings(time, load, low + 0.1 * (high - low), True)
    fall = crossings(time, load, high - 0.1 * (high - low), False)
    return float(rise[rise <= up[0]][-1]), float(fall[fall <= down[0]][-1])


def overrides(time, clock, above_lower, above_upper, start, stop, threshold):
    """Master cycles in the window whose threshold decisions, read at rising clock edges, override the code."""
    edges = crossings(time, clock, threshold, True)
    edges = edges[(edges >= start) & (edges < stop)]
    if len(edges) < round((stop - start) / MASTER) - 1:
        raise MeasureError(f"only {len(edges)} clock edges in a window of {(stop - start) * 1e9:g} ns")
    lower = np.interp(edges, time, above_lower) < threshold
    upper = np.interp(edges, time, above_upper) > threshold
    return int(np.count_nonzero(lower | upper))


def running_medians(time, value, start, stop, window):
    """Grid start, window ends (grid indices, every master cycle) and the median of each window."""
    grid, samples = resample(time, value, start, stop)
    width = int(round(window / STEP))
    hop = int(round(MASTER / STEP))
    ends = np.arange(width, len(samples) + 1, hop)
    if len(ends) == 0:
        raise MeasureError(f"the run is shorter than one {window * 1e9:g} ns median window after "
                           f"{start * 1e9:.1f} ns")
    return grid[0], ends, np.array([np.median(samples[end - width:end]) for end in ends])


def settle_time(time, value, enable, ready_time, stop):
    """Time from enable after which calibration is done and every 100 ns median is within the band.

    The median at time t is that of the window ending at t. The run must go on for one more
    window after the settling point, or the figure is not shown.
    """
    first_time, ends, medians = running_medians(time, value, enable, stop, SETTLE_WINDOW)
    times = first_time + ends * STEP
    bad = np.nonzero(np.abs(medians - TARGET) > SETTLE_BAND)[0]
    first = 0 if len(bad) == 0 else bad[-1] + 1
    if first >= len(ends):
        raise NotShown("the last 100 ns median is outside the band")
    settled = max(times[first], ready_time)
    if stop - settled < SETTLE_WINDOW:
        raise NotShown(f"settled at {(settled - enable) * 1e9:.1f} ns, too near the end of the run to show it")
    return settled - enable


def recovery_time(time, value, step, stop):
    """Time from a load step after which every 20 ns median up to stop is within the band.

    The median at time t is that of the phase period ending at t.
    """
    _, ends, medians = running_medians(time, value, step, stop, RECOVERY_WINDOW)
    bad = np.nonzero(np.abs(medians - TARGET) > SETTLE_BAND)[0]
    if len(bad) and bad[-1] == len(ends) - 1:
        raise NotShown(f"the output is not back within {SETTLE_BAND * 1e3:g} mV before "
                       f"{stop * 1e9:.1f} ns")
    if len(bad) == 0:
        return (ends[0] * STEP) - RECOVERY_WINDOW
    return ends[bad[-1] + 1] * STEP - RECOVERY_WINDOW


def charge(time, current, start, stop):
    """Charge carried by the magnitude of a current over a window, in C."""
    grid, magnitude = resample(time, np.abs(current), start, stop)
    return float(np.sum(magnitude) * STEP)


# ------------------------------------------------------------------------------
# Phase codes from the controller's dump
# ------------------------------------------------------------------------------

VCD_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def read_phase_codes(path):
    """{phase: (times, codes)} of the registers phase[p].code in a VCD of the controller."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no controller activity dump")
    text = path.read_text()
    if "$enddefinitions" not in text:
        raise MeasureError(f"{path}: garbled VCD, no $enddefinitions")
    header, body = text.split("$enddefinitions", 1)
    match = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", header)
    if not match:
        raise MeasureError(f"{path}: garbled VCD, no readable $timescale")
    unit = int(match[1]) * VCD_UNITS[match[2]]

    scope, identifiers = [], {}
    for keyword, words in re.findall(r"\$(\w+)(.*?)\$end", header, re.S):
        words = words.split()
        if keyword == "scope":
            scope.append(words[-1] if words else "")
        elif keyword == "upscope":
            if not scope:
                raise MeasureError(f"{path}: garbled VCD, unbalanced $upscope")
            scope.pop()
        elif keyword == "var" and len(words) >= 4 and words[3] == "code" and scope:
            found = re.fullmatch(r"phase\[(\d)\]", scope[-1])
            if found and words[1] == "4":
                identifiers[words[2]] = int(found[1])
    if sorted(identifiers.values()) != [0, 1, 2, 3]:
        raise MeasureError(f"{path}: the dump does not hold the four registers phase[0..3].code")

    changes = {phase: ([], []) for phase in range(4)}
    time = 0.0
    tokens = body.split("$end", 1)[-1].split()
    index = 0
    while index < len(tokens):
        token = tokens[index]
        if token.startswith("#"):
            try:
                time = int(token[1:]) * unit
            except ValueError:
                raise MeasureError(f"{path}: garbled VCD, bad time stamp {token[:20]}") from None
        elif token[0] in "bB":
            if index + 1 >= len(tokens):
                raise MeasureError(f"{path}: garbled VCD, vector value without an identifier")
            identifier = tokens[index + 1]
            if identifier in identifiers:
                bits = token[1:].lower()
                code = int(bits, 2) if re.fullmatch(r"[01]+", bits) else None
                times, codes = changes[identifiers[identifier]]
                times.append(time)
                codes.append(code)
            index += 1
        elif token[0] in "rR":
            index += 1
        index += 1
    return {phase: (np.array(times), codes) for phase, (times, codes) in changes.items()}


def code_spread(changes, start, stop):
    """Largest difference between the four phase codes at any moment of the window."""
    def value_at(phase, moment):
        times, codes = changes[phase]
        before = np.nonzero(times <= moment)[0]
        if len(before) == 0 or codes[before[-1]] is None:
            raise MeasureError(f"phase {phase} has no known code at {moment * 1e9:.3f} ns")
        return codes[before[-1]]

    moments = [start] + sorted({float(t) for phase in changes for t in changes[phase][0]
                                if start < t < stop - 1e-15})
    spread = 0
    for moment in moments:
        values = [value_at(phase, moment) for phase in range(4)]
        spread = max(spread, max(values) - min(values))
    return spread


# ------------------------------------------------------------------------------
# Controller estimate
# ------------------------------------------------------------------------------

def controller_power(folder, corner, start, stop):
    """The controller's power from OpenSTA over the window, in W, from the run's own activity."""
    script = Path(__file__).with_name("controller_power.py")
    vcd = Path(folder) / "controller.vcd"
    if not vcd.is_file():
        raise MeasureError(f"{vcd}: no controller activity dump")
    done = subprocess.run([sys.executable, str(script), str(vcd), "--corner", corner,
                           "--start", f"{start * 1e9:.3f}", "--stop", f"{stop * 1e9:.3f}"],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"controller_power.py failed: {(done.stderr or done.stdout).strip()[-300:]}")
    for line in done.stdout.split("\n"):
        name, _, number = line.partition("=")
        if name.strip() == "controller_mw":
            try:
                return float(number) * 1e-3
            except ValueError:
                break
    raise MeasureError("controller_power.py printed no controller_mw")


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

PINS = ("vin", "vref", "vrefl", "vrefh", "clk", "en")


def steady_window(data):
    """The last 10 phase periods of the run."""
    stop = float(vector(data, "time")[-1])
    return stop - 10 * PERIOD, stop


def bench_steady(data, corner, folder):
    start, stop = steady_window(data)
    time, vout = vector(data, "time"), vector(data, "v_vout")
    ripple, median = ripple_and_median(time, vout, start, stop)
    pins = input_power(data, start, stop, PINS)
    logic = controller_power(folder, corner, start, stop)
    spread = code_spread(read_phase_codes(Path(folder) / "controller.vcd"), start, stop)
    return {"median_error_mv": (median - TARGET) * 1e3, "ripple_mv": ripple * 1e3,
            "code_spread": spread,
            "pin_mw": (sum(pins.values()) + logic) * 1e3, "controller_mw": logic * 1e3,
            "vin_mw": pins["vin"] * 1e3}


def ready_peak(time, vout, ready_at, window=READY_PEAK_WINDOW):
    """Highest output in the window after READY, over target."""
    inside = (time >= ready_at) & (time <= ready_at + window)
    if time[-1] < ready_at + window:
        raise MeasureError(f"the run ends {(ready_at + window - time[-1]) * 1e9:.1f} ns before the READY window does")
    if not np.any(inside):
        raise MeasureError("no samples in the READY window")
    return float(np.max(vout[inside])) - TARGET


def bench_regulate(data, corner, folder):
    time, vout, load = vector(data, "time"), vector(data, "v_vout"), vector(data, "i_load")
    up, down = load_steps(time, load, 1e-3, 10e-3)
    light, heavy = (up - 10 * PERIOD, up), (down - 10 * PERIOD, down)
    clock, lower, upper = vector(data, "v_clk_ctrl"), vector(data, "v_above_lower"), vector(data, "v_above_upper")
    threshold = float(np.median(vector(data, "v_vin"))) / 2
    figures = {}
    for name, (start, stop) in (("1ma", light), ("10ma", heavy)):
        ripple, median = ripple_and_median(time, vout, start, stop)
        figures[f"median_{name}_error_mv"] = (median - TARGET) * 1e3
        figures[f"ripple_{name}_mv"] = ripple * 1e3
    start, stop = heavy
    pins = input_power(data, start, stop, PINS)
    logic = controller_power(folder, corner, start, stop)
    output = mean_power(time, vout, load, start, stop)
    figures["efficiency_10ma_pct"] = efficiency(output, sum(pins.values()) + logic) * 100
    figures["controller_10ma_mw"] = logic * 1e3
    after_up = (time >= up) & (time <= down)
    after_down = time >= down
    figures["undershoot_mv"] = (TARGET - float(np.min(vout[after_up]))) * 1e3
    figures["overshoot_mv"] = (float(np.max(vout[after_down])) - TARGET) * 1e3
    figures["overrides"] = sum(overrides(time, clock, lower, upper, start, stop, threshold)
                               for start, stop in (light, heavy))
    codes = read_phase_codes(Path(folder) / "controller.vcd")
    figures["code_spread"] = max(code_spread(codes, start, stop) for start, stop in (light, heavy))

    # recovery after READY and after each step, and how long each window
    # starts after the loop has settled
    ready = crossings(time, vector(data, "v_ready"), threshold, True)
    if len(ready) == 0 or ready[-1] >= light[0]:
        raise MeasureError("READY did not rise before the 1 mA window")
    figures["ready_peak_mv"] = ready_peak(time, vout, float(ready[-1])) * 1e3
    for name, (event, stop, window) in (("ready", (float(ready[-1]), up, light[0])),
                                        ("up", (up, down, heavy[0])),
                                        ("down", (down, float(time[-1]), None))):
        try:
            recovery = recovery_time(time, vout, event, stop)
        except NotShown as reason:
            recovery = None
            print(f"note: recovery_{name}_ns not shown: {reason}")
        figures[f"recovery_{name}_ns"] = None if recovery is None else recovery * 1e9
        if window is not None:
            margin = f"settled_before_{'1ma' if name == 'ready' else '10ma'}_ns"
            figures[margin] = None if recovery is None else (window - event - recovery) * 1e9
    return figures


def bench_startup(data, corner, folder):
    time, vout = vector(data, "time"), vector(data, "v_vout")
    threshold = float(np.median(vector(data, "v_vin"))) / 2
    enable = crossings(time, vector(data, "v_en"), threshold, True)
    ready = crossings(time, vector(data, "v_ready"), threshold, True)
    if len(enable) != 1:
        raise MeasureError(f"expected one rising edge of EN, found {len(enable)}")
    if len(ready) == 0:
        raise NotShown("READY never rose")
    figures = {"ready_ns": (float(ready[-1]) - float(enable[0])) * 1e9}
    source, sink = vector(data, "clamp_source"), vector(data, "clamp_sink")
    start, ready_at = float(enable[0]), float(ready[-1])
    after = ready_at + CLAMP_AFTER_READY
    figures["clamp_before_ready_pc"] = (charge(time, source, start, ready_at)
                                        + charge(time, sink, start, ready_at)) * 1e12
    figures["clamp_sink_after_ready_pc"] = charge(time, sink, ready_at, after) * 1e12
    figures["clamp_source_after_ready_pc"] = charge(time, source, ready_at, after) * 1e12
    try:
        figures["settle_ns"] = settle_time(time, vout, float(enable[0]), float(ready[-1]), float(time[-1])) * 1e9
    except NotShown as reason:
        figures["settle_ns"] = None
        print(f"note: settle_ns not shown: {reason}")
    return figures


def window_table(data, codes, first, length=10 * PERIOD):
    """(start, stop, band, median, spread) of every whole window from first to the run's end."""
    time, vout = vector(data, "time"), vector(data, "v_vout")
    rows = []
    start = first
    while start + length <= float(time[-1]) + STEP / 2:
        band, median = ripple_and_median(time, vout, start, start + length)
        rows.append((start, start + length, band, median, code_spread(codes, start, start + length)))
        start += length
    if not rows:
        raise MeasureError(f"the run holds no {length * 1e9:g} ns window after {first * 1e9:g} ns")
    return rows


BENCHES = {"steady": (bench_steady, ("median_error_mv", "ripple_mv", "pin_mw", "code_spread")),
           "regulate": (bench_regulate, ("median_1ma_error_mv", "median_10ma_error_mv", "ripple_1ma_mv",
                                         "ripple_10ma_mv", "efficiency_10ma_pct", "undershoot_mv",
                                         "overshoot_mv", "overrides", "code_spread",
                                         "settled_before_1ma_ns", "settled_before_10ma_ns", "ready_peak_mv")),
           "startup": (bench_startup, ("settle_ns", "clamp_before_ready_pc", "clamp_sink_after_ready_pc"))}


def main_windows(argv):
    """Band, median and code spread of every 200 ns window of a long steady run."""
    parser = argparse.ArgumentParser(description=main_windows.__doc__)
    parser.add_argument("folder", help="run folder with steady.dat and controller.vcd")
    parser.add_argument("--first", type=float, default=100.0, help="start of the first window, ns")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    try:
        rows = window_table(read_wrdata(folder / "steady.dat"), read_phase_codes(folder / "controller.vcd"),
                            arguments.first * 1e-9)
    except MeasureError as error:
        print(f"error: windows: {error}", file=sys.stderr)
        return 1
    print(f"{'window (ns)':>16} {'band (mV)':>10} {'median (mV)':>12} {'spread':>7}")
    for start, stop, band, median, spread in rows:
        print(f"{start * 1e9:7.0f} {stop * 1e9:8.0f} {band * 1e3:10.2f} {(median - TARGET) * 1e3:+12.2f} {spread:7d}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["windows"]:
        return main_windows(argv[1:])
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--data", help="wrdata file (default: BENCH.dat in $SIGNOFF_DIR)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    function, names = BENCHES[arguments.bench]
    try:
        data = read_wrdata(arguments.data or folder / f"{arguments.bench}.dat")
        figures = function(data, arguments.corner, folder)
    except NotShown as reason:
        figures = dict.fromkeys(names)
        print(f"note: {arguments.bench} figures not shown: {reason}")
    except MeasureError as error:
        for name in names:
            print(f"{name} = failed")
        print(f"error: measure {arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if value is None:
            print(f"{name} = failed")
        else:
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

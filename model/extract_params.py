#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# extract_params.py  --  model parameters from the block runs
# ------------------------------------------------------------------------------
"""Parameters of the real-number model from the transistor block runs of one corner.

The decks under model/blocks write their vectors with wrdata into one run folder. This
script reads them, prints every figure as `name = value` and writes the parameter file.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from tables import read_columns  # noqa: E402

VOUT = 0.700                # V, held in the phase and clamp runs
WIRE_PF = 2.0               # VOUT routing across the core (dcm_core cw_vout)
PHASES = 4
PHASE_UNITS = 15            # capacitor units of one phase
AC_LEVELS = ((0.68, "cout_068.dat"), (0.70, "cout_070.dat"), (0.72, "cout_072.dat"))
DECISION_READ = 4.5e-9      # s after the falling clk_ctrl edge, before the next decision
SETTLE = 20e-9              # s at the start of the comparator runs left out
LONG_WINDOW = 150e-9        # s, least on-time of a clamp branch read for its current
AVERAGE_WINDOW = (100e-9, 10e-9)  # s before the end of that on-time
CLAMP_CYCLE = 5e-9          # s, one master cycle
MASTER_PERIOD_NS = 5.0
SMOOTHING = 0.4e-9          # s, averaging width that finds a packet among spikes

# Sane ranges of the written parameters
RANGES = {"vin_v":               (1.5, 2.0),
          "unit_cap_pf":         (5.0, 20.0),
          "series_res_ohm":      (20.0, 2000.0),
          "parallel_res_ohm":    (20.0, 2000.0),
          "series_on_ns":        (0.0, 10.0),
          "series_off_ns":       (0.0, 10.0),
          "parallel_on_ns":      (0.0, 10.0),
          "parallel_off_ns":     (0.0, 10.0),
          "latch_close_ns":      (0.3, 5.0),
          "cout_pf":             (100.0, 20000.0),
          "cout_slope_pf_per_v": (-5000.0, 5000.0),
          "sample_ns":           (-1.0, 3.0),
          "decide_ns":           (0.05, 5.0),
          "trim_step_mv":        (0.3, 5.0),
          "clamp_source_ma":     (1.0, 30.0),
          "clamp_sink_ma":       (1.0, 30.0),
          "clamp_delay_ns":      (0.0, 5.0)}
PARAMETERS = ("corner", "vin_v", "unit_cap_pf", "series_res_ohm", "parallel_res_ohm",
              "series_on_ns", "series_off_ns", "parallel_on_ns", "parallel_off_ns", "latch_close_ns",
              "cout_pf", "cout_slope_pf_per_v", "sample_ns", "decide_ns", "trim_step_mv",
              "clamp_source_ma", "clamp_sink_ma", "clamp_delay_ns")
CORNERS = ("tt", "slow", "fast")


class ExtractError(Exception):
    """A run is missing, garbled or does not show what a parameter needs."""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_wrdata(path):
    """{name: array} of a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector fills two columns under the same name, real then imaginary, and is
    returned as one complex array.
    """
    names, table = read_columns(path, ExtractError, scales=("time", "frequency"))
    names = [name.lower() for name in names]

    data, column = {}, 0
    while column < len(names):
        name = names[column]
        if name in data:
            raise ExtractError(f"{path}: vector {name} appears twice apart")
        if column + 1 < len(names) and names[column + 1] == name:
            data[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            data[name] = table[:, column]
            column += 1
    return data


def vector(data, name):
    try:
        return data[name.lower()]
    except KeyError:
        raise ExtractError(f"the data has no vector {name}; it has {', '.join(sorted(data))}") from None


def analysis_seconds(path):
    """ngspice's analysis time of one run, the last of its rusage counts (they add up over analyses)."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path}: no such log")
    found = re.findall(r"^Total analysis time \(seconds\) = (\S+)", path.read_text(), re.M)
    if not found:
        raise ExtractError(f"{path}: no 'Total analysis time' line from rusage all")
    try:
        seconds = float(found[-1])
    except ValueError:
        raise ExtractError(f"{path}: unreadable analysis time '{found[-1]}'") from None
    if not math.isfinite(seconds) or seconds < 0:
        raise ExtractError(f"{path}: analysis time {seconds} is not a count of seconds")
    return seconds


# ------------------------------------------------------------------------------
# Waveform events
# ------------------------------------------------------------------------------

def crossings(time, value, level, rising):
    """Times at which the waveform crosses level in one direction, interpolated."""
    above = value > level
    found = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    share = (level - value[found]) / (value[found + 1] - value[found])
    return time[found] + share * (time[found + 1] - time[found])


def first_after(times, moment, limit=math.inf, what="crossing"):
    later = times[(times > moment) & (times < limit)]
    if len(later) == 0:
        raise ExtractError(f"no {what} found after {moment * 1e9:.3f} ns")
    return float(later[0])


def last_before(times, moment, limit=-math.inf, what="crossing"):
    earlier = times[(times < moment) & (times > limit)]
    if len(earlier) == 0:
        raise ExtractError(f"no {what} found before {moment * 1e9:.3f} ns")
    return float(earlier[-1])


def integral(time, value, start, stop):
    """Trapezoidal integral of value from start to stop, with interpolated ends."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2)


# ------------------------------------------------------------------------------
# Phase: packets, instants and the two-state cell
# ------------------------------------------------------------------------------

def half_packet(time, current, start, stop, end, with_off=True):
    """Peak, 50% on-instant, decay time constant and 50% off-instant of one half's packet.

    The packet's peak lies between start and stop (clock edge to the opposite edge). Its
    decay from 70% to 20% of the peak is fitted with an exponential, and the off-instant is
    where the current first falls below half of that exponential, before end (the next
    packet's start).
    """
    peak, peak_time = peak_between(time, current, start, stop)
    if peak <= 0:
        raise ExtractError(f"no positive packet between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    on = last_before(crossings(time, current, peak / 2, True), peak_time, start, "50% rise of the packet")

    decay_start = first_after(crossings(time, current, 0.7 * peak, False), peak_time, end, "70% point of the decay")
    decay_stop = first_after(crossings(time, current, 0.2 * peak, False), decay_start, end, "20% point of the decay")
    fit = (time > decay_start) & (time < decay_stop)
    if np.count_nonzero(fit) < 5:
        raise ExtractError(f"too few points of the decay after {peak_time * 1e9:.3f} ns to fit")
    rate, offset = np.polyfit(time[fit], np.log(current[fit]), 1)
    if rate >= 0:
        raise ExtractError(f"the packet after {peak_time * 1e9:.3f} ns does not decay")
    packet = {"peak": peak, "on": on, "tau": -1.0 / rate}
    if with_off:
        below = crossings(time, current - 0.5 * np.exp(offset + rate * time), 0.0, False)
        packet["off"] = first_after(below, decay_stop, end, "50% fall at the end of the packet")
    return packet


def peak_between(time, current, start, stop, width=SMOOTHING):
    """Peak of the packet between start and stop, and its time.

    The packet is the highest average over width, so a switch's feedthrough spike, which
    can top a small packet, is passed over. The peak is the highest sample in that window.
    """
    window = np.nonzero((time >= start) & (time <= stop))[0]
    if len(window) < 3:
        raise ExtractError(f"no data between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    charge = np.concatenate(([0.0], np.cumsum((current[1:] + current[:-1]) * np.diff(time) / 2)))
    moments = time[window]
    average = (np.interp(moments + width / 2, time, charge) - np.interp(moments - width / 2, time, charge)) / width
    centre = moments[np.argmax(average)]
    near = window[np.abs(moments - centre) <= width / 2]
    top = near[np.argmax(current[near])]
    return float(current[top]), float(time[top])


def packet_start(time, current, start, stop):
    """50% rise of the packet whose peak lies between start and stop."""
    peak, peak_time = peak_between(time, current, start, stop)
    if peak <= 0:
        raise ExtractError(f"no positive packet between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return last_before(crossings(time, current, peak / 2, True), peak_time, start, "50% rise of a packet")


def phase_cycles(data, vdd):
    """One record a clock cycle whose code equals those of the cycles before and after it.

    Only the highest code gives the off-instants: at one unit the current left at the end of
    a half is about as small as the feedthrough of the phase's own clock lines.
    """
    time = vector(data, "time")
    clock = vector(data, "v(phase_clk)")
    current = vector(data, "i(vmeas_vout)")
    gate = vector(data, "v(xphase.gate)")
    supply = vector(data, "v(vin)")
    bits = [vector(data, f"v(word{bit})") for bit in range(4)]
    rises = crossings(time, clock, vdd / 2, True)
    falls = crossings(time, clock, vdd / 2, False)
    closes = crossings(time, gate, vdd / 2, False)
    if len(rises) < 4:
        raise ExtractError(f"only {len(rises)} rising edges of phase_clk")
    codes = [sum(1 << bit for bit in range(4) if np.interp(rise, time, bits[bit]) > vdd / 2) for rise in rises]
    chosen = [number for number in range(1, len(rises) - 2)
              if codes[number] and codes[number - 1] == codes[number] == codes[number + 1]]
    if not chosen:
        raise ExtractError("no cycle of the phase run holds one code with the same code either side")
    top = max(codes[number] for number in chosen)

    records = []
    for number in chosen:
        rise, after = rises[number], rises[number + 1]
        fall = first_after(falls, rise, after, "falling edge of phase_clk")
        following = packet_start(time, current, after, first_after(falls, after, what="falling edge of phase_clk"))
        parallel_on = packet_start(time, current, fall, after)
        series = half_packet(time, current, rise, fall, parallel_on, codes[number] == top)
        parallel = half_packet(time, current, fall, after, following, codes[number] == top)
        cycle = slice(*np.searchsorted(time, [rise, after]))
        records.append({
            "code": codes[number], "rise": rise, "fall": fall, "next_rise": after,
            "series": series, "parallel": parallel,
            "series_charge": integral(time, current, series["on"], parallel["on"]),
            "parallel_charge": integral(time, current, parallel["on"], following),
            "latch": first_after(closes, rise, fall, "latch close after the rising edge") - rise,
            "vin_low": float(np.min(supply[cycle]))})
    return records


def cell_steady_state(capacitance, series_ohm, parallel_ohm, series_time, parallel_time, vin, vout=VOUT):
    """Charge a half and the two peak currents of the model's two-state cell of one unit."""
    series_target, parallel_target = vin - vout, vout
    series_decay = math.exp(-series_time / (series_ohm * capacitance))
    parallel_decay = math.exp(-parallel_time / (parallel_ohm * capacitance))
    high = (series_target * (1 - series_decay) + parallel_target * series_decay * (1 - parallel_decay)) \
        / (1 - series_decay * parallel_decay)
    low = parallel_target + (high - parallel_target) * parallel_decay
    return (capacitance * (high - low), (series_target - low) / series_ohm, (high - parallel_target) / parallel_ohm)


def fit_cell(charge, series_peak, parallel_peak, series_time, parallel_time, vin, vout=VOUT):
    """Unit capacitance and series and parallel resistances that give the charge and peaks.

    Newton's method on the logarithms of the three unknowns, started from a fully settled cell.
    """
    swing = vin - 2 * vout
    if swing <= 0 or min(charge, series_peak, parallel_peak, series_time, parallel_time) <= 0:
        raise ExtractError("the cell fit needs a positive charge, peaks, on-times and VIN above 2 VOUT")
    target = np.log([charge, series_peak, parallel_peak])
    guess = np.log([charge / swing, swing / series_peak, swing / parallel_peak])

    def model(logs):
        values = cell_steady_state(*np.exp(logs), series_time, parallel_time, vin, vout)
        if min(values) <= 0:
            raise ExtractError("the cell fit left the region of positive charge and current")
        return np.log(values)

    for _ in range(50):
        error = model(guess) - target
        if np.max(np.abs(error)) < 1e-10:
            return tuple(float(value) for value in np.exp(guess))
        jacobian = np.empty((3, 3))
        for column in range(3):
            step = np.zeros(3)
            step[column] = 1e-6
            jacobian[:, column] = (model(guess + step) - model(guess - step)) / 2e-6
        try:
            change = np.linalg.solve(jacobian, -error)
        except np.linalg.LinAlgError:
            raise ExtractError("the cell fit has a singular Jacobian") from None
        guess = guess + np.clip(change, -1.0, 1.0)
    raise ExtractError("the cell fit did not converge")


def fit_cell_decay(charge, series_tau, parallel_tau, series_time, parallel_time, vin, vout=VOUT):
    """Unit capacitance and resistances of the cell whose decays and charge are the measured ones."""
    swing = vin - 2 * vout
    if swing <= 0 or min(charge, series_tau, parallel_tau, series_time, parallel_time) <= 0:
        raise ExtractError("the decay fit needs a positive charge, time constants, on-times and VIN above 2 VOUT")
    series_decay, parallel_decay = math.exp(-series_time / series_tau), math.exp(-parallel_time / parallel_tau)
    capacitance = charge * (1 - series_decay * parallel_decay) / (swing * (1 - series_decay) * (1 - parallel_decay))
    return capacitance, series_tau / capacitance, parallel_tau / capacitance


def phase_figures(data, vin):
    records = phase_cycles(data, vin)
    groups = {}
    for record in records:
        groups.setdefault(record["code"], []).append(record)
    if len(groups) < 2:
        raise ExtractError(f"the phase run shows only code {', '.join(map(str, groups))}")
    top = max(groups)

    # per code, charges and peaks per unit
    summary, figures = {}, {}
    for code, group in sorted(groups.items()):
        def mean(key):
            return float(np.mean([key(record) for record in group]))
        row = {"series_charge": mean(lambda r: r["series_charge"]) / code,
               "parallel_charge": mean(lambda r: r["parallel_charge"]) / code,
               "series_peak": mean(lambda r: r["series"]["peak"]) / code,
               "parallel_peak": mean(lambda r: r["parallel"]["peak"]) / code,
               "series_tau": mean(lambda r: r["series"]["tau"]),
               "parallel_tau": mean(lambda r: r["parallel"]["tau"]),
               "series_on": mean(lambda r: r["series"]["on"] - r["rise"]),
               "parallel_on": mean(lambda r: r["parallel"]["on"] - r["fall"]),
               "period": mean(lambda r: r["next_rise"] - r["rise"]),
               "half": mean(lambda r: r["fall"] - r["rise"]),
               "latch": mean(lambda r: r["latch"])}
        if code == top:
            row["series_off"] = mean(lambda r: r["series"]["off"] - r["fall"])
            row["parallel_off"] = mean(lambda r: r["parallel"]["off"] - r["next_rise"])
        summary[code] = row
        for key, scale, unit in (("series_charge", 1e12, "pc"), ("parallel_charge", 1e12, "pc"),
                                 ("series_peak", 1e3, "ma"), ("parallel_peak", 1e3, "ma"),
                                 ("series_tau", 1e9, "ns"), ("parallel_tau", 1e9, "ns"),
                                 ("series_on", 1e9, "ns"), ("parallel_on", 1e9, "ns"),
                                 ("series_off", 1e9, "ns"), ("parallel_off", 1e9, "ns")):
            if key in row:
                figures[f"{key}_{unit}_code{code}"] = row[key] * scale

    # each code weighs by its units, as its charge does
    def average(key):
        return float(np.average([row[key] for row in summary.values()], weights=list(summary)))
    series_on, parallel_on = average("series_on"), average("parallel_on")
    series_off, parallel_off = summary[top]["series_off"], summary[top]["parallel_off"]
    series_time = average("half") + series_off - series_on
    parallel_time = average("period") - average("half") + parallel_off - parallel_on
    charge = (average("series_charge") + average("parallel_charge")) / 2
    capacitance, series_ohm, parallel_ohm = fit_cell(charge, average("series_peak"), average("parallel_peak"),
                                                     series_time, parallel_time, vin)
    decay_cap, decay_series, decay_parallel = fit_cell_decay(charge, average("series_tau"), average("parallel_tau"),
                                                             series_time, parallel_time, vin)
    figures.update({"unit_cap_pf": capacitance * 1e12, "series_res_ohm": series_ohm,
                    "parallel_res_ohm": parallel_ohm,
                    "series_on_ns": series_on * 1e9, "series_off_ns": series_off * 1e9,
                    "parallel_on_ns": parallel_on * 1e9, "parallel_off_ns": parallel_off * 1e9,
                    "latch_close_ns": average("latch") * 1e9,
                    "model_series_tau_ns": series_ohm * capacitance * 1e9,
                    "model_parallel_tau_ns": parallel_ohm * capacitance * 1e9,
                    "decay_fit_unit_cap_pf": decay_cap * 1e12, "decay_fit_series_res_ohm": decay_series,
                    "decay_fit_parallel_res_ohm": decay_parallel,
                    "vin_sag_mv": (vin - min(record["vin_low"] for record in records)) * 1e3})
    return figures


# ------------------------------------------------------------------------------
# Output capacitance
# ------------------------------------------------------------------------------

def capacitance(data, name):
    """Small-signal capacitance behind a 1 V ac source, from the current into its + pin."""
    frequency = vector(data, "frequency").real
    current = vector(data, name)
    if not np.iscomplexobj(current):
        raise ExtractError(f"{name} has no imaginary part; the run must be an ac analysis")
    if np.any(frequency <= 0):
        raise ExtractError("an ac frequency is not positive")
    values = -current.imag / (2 * math.pi * frequency)
    return float(np.mean(values))


def cout_figures(folder, unit_cap):
    """Output capacitance of everything but the flying cells, at each ac level.

    A parked phase holds its 15 flying units on VOUT through S3 and S4. They are taken
    out at the capacitance that each half's charge and decay give (the decay fit), which
    lies near the MIM's own. The fit to charge and peak gives a larger unit_cap_pf that
    stands for the switches' slow turn-on, and taking that out left cout 11% short at
    slow, where the held-code packets came out 14% too large (doc/failures.rst 6.3).
    """
    totals, figures = {}, {}
    for level, name in AC_LEVELS:
        data = read_wrdata(Path(folder) / name)
        load = capacitance(data, "i(vload)")
        phase = capacitance(data, "i(vphase)")
        if load <= 0 or phase <= 0:
            raise ExtractError(f"{name}: negative capacitance (load {load * 1e12:.4g} pF, phase "
                               f"{phase * 1e12:.4g} pF); the current's sign is wrong")
        rest = phase - PHASE_UNITS * unit_cap
        if rest <= 0:
            raise ExtractError(f"{name}: the phase holds {phase * 1e12:.4g} pF, less than its {PHASE_UNITS} "
                               f"flying units of {unit_cap * 1e12:.4g} pF")
        totals[level] = load + PHASES * rest + WIRE_PF * 1e-12
        tag = f"{level * 100:03.0f}"
        figures[f"load_cap_pf_{tag}"] = load * 1e12
        figures[f"phase_cap_pf_{tag}"] = phase * 1e12
        figures[f"phase_net_pf_{tag}"] = rest * 1e12
    low, middle, high = (totals[level] for level, _ in AC_LEVELS)
    figures["cout_pf"] = middle * 1e12
    figures["cout_slope_pf_per_v"] = (high - low) / (AC_LEVELS[2][0] - AC_LEVELS[0][0]) * 1e12
    return figures


# ------------------------------------------------------------------------------
# Comparators
# ------------------------------------------------------------------------------

def decisions(time, clock, output, vdd):
    """Falling clk_ctrl edges after the settling time and the decision that each one gives."""
    falls = crossings(time, clock, vdd / 2, False)
    falls = falls[(falls > SETTLE) & (falls + DECISION_READ <= time[-1])]
    if len(falls) == 0:
        raise ExtractError("no falling clk_ctrl edge with a decision in the run")
    return falls, np.interp(falls + DECISION_READ, time, output) > vdd / 2


def trip_point(inputs, outcomes):
    """Midpoint between the last 0 and the first 1 decision of a rising sweep (inputs in order)."""
    outcomes = np.asarray(outcomes, dtype=bool)
    changes = np.count_nonzero(outcomes[1:] != outcomes[:-1])
    if changes == 0:
        raise ExtractError("the sweep's decisions never change, no trip point found")
    if changes > 1 or outcomes[0] or not outcomes[-1]:
        raise ExtractError(f"the sweep's decisions change {changes} times; a trip point needs 0s then 1s")
    first = int(np.argmax(outcomes))
    return (inputs[first - 1] + inputs[first]) / 2


def trip_figures(data, vdd):
    time, clock = vector(data, "time"), vector(data, "v(clk_ctrl)")
    sweep = vector(data, "v(inp16)")
    trips = {}
    for code in (15, 16, 17):
        falls, outcomes = decisions(time, clock, vector(data, f"v(out{code})"), vdd)
        inputs = np.interp(falls, time, sweep) - np.interp(falls, time, vector(data, f"v(ref{code})"))
        trips[code] = trip_point(inputs, outcomes)
    return {"trip15_mv": trips[15] * 1e3, "trip16_mv": trips[16] * 1e3, "trip17_mv": trips[17] * 1e3,
            "trim_step_mv": (trips[15] - trips[17]) / 2 * 1e3}


COMPARATORS = ("above_target", "above_lower", "above_upper")


def sampling_instant(offsets, outcomes):
    """Step time, after the clock edge, at which the decision turns from 1 (early step) to 0."""
    order = np.argsort(offsets)
    offsets, outcomes = np.asarray(offsets)[order], np.asarray(outcomes, dtype=bool)[order]
    changes = np.count_nonzero(outcomes[1:] != outcomes[:-1])
    if changes == 0:
        raise ExtractError("every step gives the same decision, no sampling instant found")
    if changes > 1 or not outcomes[0] or outcomes[-1]:
        raise ExtractError(f"the decisions change {changes} times over the step times; expected 1s then 0s")
    first = int(np.argmin(outcomes))
    return (offsets[first - 1] + offsets[first]) / 2


def sample_figures(data, vdd):
    time, clock, step = vector(data, "time"), vector(data, "v(clk_ctrl)"), vector(data, "v(step)")
    steps = crossings(time, step, 0.0, True)
    figures, instants = {}, []
    for name in COMPARATORS:
        falls, outcomes = decisions(time, clock, vector(data, f"v({name})"), vdd)
        offsets, results = [], []
        for fall, outcome in zip(falls, outcomes):
            near = steps[np.abs(steps - fall) < 2.0e-9]
            if len(near) == 1:
                offsets.append(near[0] - fall)
                results.append(outcome)
        if len(offsets) < 10:
            raise ExtractError(f"only {len(offsets)} input steps near a falling clk_ctrl edge")
        instant = sampling_instant(offsets, results)
        figures[f"sample_ns_{name}"] = instant * 1e9
        instants.append(instant)
    figures["sample_ns"] = float(np.mean(instants)) * 1e9
    return figures


def slowest(delays):
    """Largest delay of a {name: [delays]} table, with the name that gives it."""
    name = max(delays, key=lambda key: max(delays[key]))
    return max(delays[name]), name


def decide_figures(data, vdd, sample):
    time, clock = vector(data, "time"), vector(data, "v(clk_ctrl)")
    falls = crossings(time, clock, vdd / 2, False)
    delays = {}
    for name in COMPARATORS:
        output = vector(data, f"v({name})")
        for edge, rising in (("rise", True), ("fall", False)):
            found = []
            for moment in crossings(time, output, vdd / 2, rising):
                if moment < SETTLE:
                    continue
                found.append(moment - last_before(falls, moment, what="falling clk_ctrl edge"))
            if len(found) < 2:
                raise ExtractError(f"{name}: only {len(found)} {edge} edges after {SETTLE * 1e9:g} ns")
            delays[f"{name}_{edge}"] = found
    figures = {f"decision_ns_{key}": max(values) * 1e9 for key, values in delays.items()}
    worst, _ = slowest(delays)
    figures["decide_ns"] = (worst - sample) * 1e9
    return figures


# ------------------------------------------------------------------------------
# Clamp
# ------------------------------------------------------------------------------

def clamp_figures(data, vdd):
    time = vector(data, "time")
    current = vector(data, "i(vmeas_out)")
    settled = {}
    for branch, sign in (("source", -1.0), ("sink", 1.0)):
        level = 2e-3
        starts = crossings(time, sign * current, level, True)
        stops = crossings(time, sign * current, level, False)
        values = []
        for start in starts:
            later = stops[stops > start]
            if len(later) and later[0] - start >= LONG_WINDOW:
                stop = float(later[0])
                values.append(sign * integral(time, current, stop - AVERAGE_WINDOW[0], stop - AVERAGE_WINDOW[1])
                              / (AVERAGE_WINDOW[0] - AVERAGE_WINDOW[1]))
        if len(values) != 1:
            raise ExtractError(f"expected one long {branch} on-time, found {len(values)}")
        settled[branch] = values[0]

    controls = {"source": ("v(above_lower)", "v(allow_source)"), "sink": ("v(above_upper)", "v(allow_sink)")}
    delays, first_cycle = {}, {}
    for branch, sign in (("source", -1.0), ("sink", 1.0)):
        half = settled[branch] / 2
        magnitude = sign * current
        for control in controls[branch]:
            for rising in (True, False):
                for event in crossings(time, vector(data, control), vdd / 2, rising):
                    before = float(np.interp(event - 0.1e-9, time, magnitude))
                    after = float(np.interp(event + 3e-9, time, magnitude))
                    if abs(after - before) < half:
                        continue
                    turning_on = after > before
                    edges = crossings(time, magnitude, half, turning_on)
                    moment = first_after(edges, event, event + CLAMP_CYCLE,
                                         f"50% {'rise' if turning_on else 'fall'} of the {branch} current")
                    key = f"{branch}_{'on' if turning_on else 'off'}"
                    delays.setdefault(key, []).append(moment - event)
                    if turning_on and control in ("v(above_lower)", "v(above_upper)"):
                        first_cycle.setdefault(branch, []).append(
                            integral(time, magnitude, event, event + CLAMP_CYCLE))
    for key in ("source_on", "source_off", "sink_on", "sink_off"):
        if len(delays.get(key, [])) < 2:
            raise ExtractError(f"the clamp run shows {len(delays.get(key, []))} {key.replace('_', ' ')} "
                               "edges, expected one by decision and one by enable")
    figures = {f"clamp_{key}_ns": max(values) * 1e9 for key, values in delays.items()}
    figures.update({"clamp_source_ma": settled["source"] * 1e3, "clamp_sink_ma": settled["sink"] * 1e3,
                    "clamp_delay_ns": slowest(delays)[0] * 1e9})
    for branch in ("source", "sink"):
        figures[f"clamp_{branch}_first_cycle_pc"] = max(first_cycle[branch]) * 1e12
    return figures


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def check_ranges(parameters):
    for name in PARAMETERS:
        if name not in parameters:
            raise ExtractError(f"no value for {name}")
        if name == "corner":
            continue
        value = parameters[name]
        if not math.isfinite(value):
            raise ExtractError(f"{name} = {value} is not a finite number")
        low, high = RANGES[name]
        if not low <= value <= high:
            raise ExtractError(f"{name} = {value:.6g} lies outside its sane range {low:g} to {high:g}")


def write_params(path, parameters, vin_sag_mv):
    check_ranges(parameters)
    lines = [f"# generated by model/extract_params.py from block runs at {parameters['corner']}",
             f"# vin_v is the supply; the phase run's pin sagged by up to {vin_sag_mv:.1f} mV "
             "at its highest code, and the fit absorbs that drop",
             f"# cout_pf holds the load capacitor, four phases less their {PHASE_UNITS} flying units each "
             "at the decay fit's capacitance, "
             f"and {WIRE_PF:g} pF of wire"]
    width = max(len(name) for name in PARAMETERS)
    for name in PARAMETERS:
        value = parameters[name]
        lines.append(f"{name:<{width}} = {value if name == 'corner' else f'{value:.6g}'}")
    Path(path).write_text("\n".join(lines) + "\n")


def block_cpu(folder):
    logs = sorted(Path(folder).glob("*.log"))
    if not logs:
        raise ExtractError(f"{folder}: no ngspice logs")
    return sum(analysis_seconds(log) for log in logs)


def series_after_sample(series_on_ns, sample_ns):
    """Series switch-on of the phase that rose at a master edge, after the
    comparators' sample half a master period later, ns."""
    return series_on_ns - (MASTER_PERIOD_NS / 2 + sample_ns)


def extract(folder, corner, vdd):
    folder = Path(folder)
    if corner not in CORNERS:
        raise ExtractError(f"corner {corner} is not one of {', '.join(CORNERS)}")
    figures = {"vin_v": vdd}
    figures.update(phase_figures(read_wrdata(folder / "phase.dat"), vdd))
    figures.update(cout_figures(folder, figures["decay_fit_unit_cap_pf"] * 1e-12))
    figures.update(trip_figures(read_wrdata(folder / "comparator_trip.dat"), vdd))
    figures.update(sample_figures(read_wrdata(folder / "comparator_sample.dat"), vdd))
    figures.update(decide_figures(read_wrdata(folder / "comparator_decide.dat"), vdd, figures["sample_ns"] * 1e-9))
    figures.update(clamp_figures(read_wrdata(folder / "clamp.dat"), vdd))
    figures["series_after_sample_ns"] = series_after_sample(figures["series_on_ns"], figures["sample_ns"])
    figures["block_cpu_s"] = block_cpu(folder)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ExtractError(f"{name} = {value} is not a finite number")
    parameters = {name: figures[name] for name in PARAMETERS if name != "corner"}
    parameters["corner"] = corner
    check_ranges(parameters)
    return figures, parameters


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)
    trip = commands.add_parser("trip", help="code-16 trip point of the comparator_trip run, in mV")
    trip.add_argument("folder")
    trip.add_argument("--vdd", required=True, type=float)
    params = commands.add_parser("params", help="every figure, and the parameter file")
    params.add_argument("folder")
    params.add_argument("--corner", required=True)
    params.add_argument("--vdd", required=True, type=float)
    params.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "trip":
            data = read_wrdata(Path(arguments.folder) / "comparator_trip.dat")
            print(f"trip_mv = {trip_figures(data, arguments.vdd)['trip16_mv']:.4f}")
            return 0
        figures, parameters = extract(arguments.folder, arguments.corner, arguments.vdd)
        write_params(arguments.out, parameters, figures["vin_sag_mv"])
    except ExtractError as error:
        print(f"error: extract_params: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

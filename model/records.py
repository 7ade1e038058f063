#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# records.py  --  long model records: load sweep, load steps, loop spread
# ------------------------------------------------------------------------------
"""Records too long for CI, run on the model with each corner's parameters.

sweep:  band, median, code spread and overrides at 1 to 10 mA, from two start
        voltages and with the switching delay moved by -1, 0 and +1 ns
steps:  periodic 1 to 10 mA load steps, the undershoot and overshoot of each
spread: the 10 mA band of the regulate bench's profile over the same start
        states and delays, for the window law of the drawn phase and the trial
        law (--controller window,trial), or the landed law
checks: the controller's self-checks and the loop checks at 1 to 10 mA, for
        the controller's bench
law:    the law's constants varied on copies of the controller: the loop
        checks at 1, 5 and 10 mA over the margins, and the regulate profile's
        10 mA band and READY peak over the start states and delays
"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run_model  # noqa: E402

TARGET = 700.0                          # mV
LOADS = tuple(range(1, 11))             # mA
OVERLOAD = 25                           # mA, past full code at every corner, so N sits at its top
STARTS = (0.70, 0.66)                   # V
SHIFTS = (-1.0, 0.0, 1.0)               # ns
SCALES = (0.85, 1.0, 1.15)              # unit charge
SWEEP_TSTOP = 1400.0                    # ns
SWEEP_WINDOW = (1000.0, 1400.0)         # ns
STEP_PERIOD = 400.0                     # ns between load changes
STEP_COUNT = 8                          # load changes
STEP_FIRST = 400.0                      # ns
EDGE = 10.0                             # ns
BAND_LIMIT = 25.0                       # mV, the loop checks' band
# The model's band read 26% under the transistors' with forced decisions at tt
# (doc/failures.rst 6.2), so a law is accepted there only 26% under the limit.
# At slow it read up to 16% over them (6.4), so the delay is swept 16% wider.
ACCEPT_BAND = {"tt": BAND_LIMIT / 1.26, "slow": BAND_LIMIT, "fast": BAND_LIMIT}
ACCEPT_SHIFTS = {"tt": SHIFTS, "slow": (-1.16, 0.0, 1.16), "fast": SHIFTS}
READY_WINDOW = 100.0                    # ns
RECORD_FROM = 105.0                     # ns, before READY, whole periods to the window's end
# The regulator benches' clock and enable, so the model sees the same cycles.
FIRST_RISE_NS = run_model.BENCH_FIRST_RISE_NS
EN_NS = run_model.BENCH_EN_NS


class RecordError(Exception):
    """A run failed or printed nothing to record."""


def model(params, work, *arguments):
    options = run_model.arguments(["--params", str(params), "--work", str(work)] + [str(item) for item in arguments])
    return options


# ------------------------------------------------------------------------------
# Load sweep
# ------------------------------------------------------------------------------

def sweep_case(params, work, controller, load, start, shift, scale):
    options = model(params, work, "--load-ma", load, "--vout-start", start, "--delay-shift-ns", shift,
                    "--unit-scale", scale, "--controller", controller,
                    "--tstop-ns", SWEEP_TSTOP, "--window", *SWEEP_WINDOW,
                    "--first-rise-ns", FIRST_RISE_NS, "--en-ns", EN_NS)
    return run_model.run(options)


def loop_misses(values, band_limit=BAND_LIMIT):
    """The loop checks a steady window fails: band, code spread, overrides."""
    misses = []
    if values["ripple_mv"] > band_limit:
        misses.append("band")
    if values["code_spread"] > 1:
        misses.append("spread")
    if values["overrides"] > 0:
        misses.append("override")
    return misses


def sweep(params, work, jobs, controller="landed", loads=LOADS):
    corner = run_model.read_params(params)["corner"]
    band_limit = ACCEPT_BAND[corner]
    cases = [(load, start, shift, scale) for load in loads for start in STARTS
             for shift in ACCEPT_SHIFTS[corner] for scale in SCALES]
    run_model.build(work, run_model.controller_source(work, controller))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda case: sweep_case(params, work, controller, *case), cases))
    lines = [f"band limit {band_limit:.1f} mV",
             f"{'load mA':>7} {'start V':>7} {'shift ns':>8} {'scale':>5} {'band mV':>8} {'median mV':>9} "
             f"{'spread':>6} {'overrides':>9}  loop checks"]
    failing = 0
    worst = 0.0
    for (load, start, shift, scale), values in zip(cases, results):
        misses = loop_misses(values, band_limit)
        failing += bool(misses)
        worst = max(worst, values["ripple_mv"])
        lines.append(f"{load:7d} {start:7.2f} {shift:8.2f} {scale:5.2f} {values['ripple_mv']:8.2f} "
                     f"{values['median_error_mv']:9.2f} {values['code_spread']:6d} {values['overrides']:9d}  "
                     f"{', '.join(misses) if misses else 'met'}")
    lines.append(f"cases failing a loop check: {failing} of {len(cases)}, widest band {worst:.2f} mV")
    return lines


# ------------------------------------------------------------------------------
# Periodic load steps
# ------------------------------------------------------------------------------

def step_load():
    """(time, mA) points: 1 mA, then alternating 10 and 1 mA every STEP_PERIOD."""
    points = [(0.0, 1.0)]
    level = 1.0
    for index in range(STEP_COUNT):
        moment = STEP_FIRST + index * STEP_PERIOD
        new = 10.0 if level == 1.0 else 1.0
        points += [(moment, level), (moment + EDGE, new)]
        level = new
    return points


def step_extremes(time, vout, points):
    """(direction, extreme mV from target) after each load change, up to the next one."""
    changes = [(points[index][0], points[index + 1][1] > points[index][1])
               for index in range(1, len(points) - 1, 2)]
    result = []
    for number, (moment, up) in enumerate(changes):
        stop = changes[number + 1][0] if number + 1 < len(changes) else time[-1]
        inside = (time >= moment) & (time < stop)
        if not np.any(inside):
            raise RecordError(f"no samples after the load change at {moment} ns")
        if up:
            result.append(("1 to 10 mA, undershoot", TARGET - float(vout[inside].min())))
        else:
            result.append(("10 to 1 mA, overshoot", float(vout[inside].max()) - TARGET))
    return result


def step_run(params, work, controller="landed"):
    """(direction, mV from target) after each of the periodic load changes."""
    points = step_load()
    load_file = Path(work) / "step_load.txt"
    Path(work).mkdir(parents=True, exist_ok=True)
    load_file.write_text("".join(f"{moment:g} {current:g}\n" for moment, current in points))
    tstop = STEP_FIRST + STEP_COUNT * STEP_PERIOD
    options = model(params, work, "--load-pwl", load_file, "--tstop-ns", tstop, "--controller", controller,
                    "--window", STEP_FIRST, tstop, "--first-rise-ns", FIRST_RISE_NS, "--en-ns", EN_NS)
    wave, _, _, _, _ = run_model.simulate(options)
    return step_extremes(wave["time_ns"], wave["vout_v"] * 1e3, points)


def steps(params, work):
    moments = [point[0] for point in step_load()[1:-1:2]]
    lines = [f"{'change':>4} {'at ns':>7}  {'direction':<24} {'mV':>6}"]
    for number, ((direction, value), moment) in enumerate(zip(step_run(params, work), moments)):
        lines.append(f"{number + 1:4d} {moment:7.0f}  {direction:<24} {value:6.1f}")
    return lines


# ------------------------------------------------------------------------------
# Closed-loop spread of the regulate profile
# ------------------------------------------------------------------------------

def ready_peak(wave, events):
    """Highest VOUT in the READY_WINDOW after READY, mV over target."""
    ready = events["time_ns"][events["ready"] == 1]
    if len(ready) == 0:
        raise RecordError("READY never rose in the record")
    inside = (wave["time_ns"] >= ready[0]) & (wave["time_ns"] <= ready[0] + READY_WINDOW)
    if not np.any(inside):
        raise RecordError("no samples after READY")
    return float(wave["vout_v"][inside].max()) * 1e3 - TARGET


def spread(params, work, jobs, controllers=("landed", "trial")):
    cases = [(controller, start, shift) for controller in controllers for start in STARTS for shift in SHIFTS]
    for controller in controllers:
        run_model.build(work, run_model.controller_source(work, controller))

    def case_run(case):
        controller, start, shift = case
        options = model(params, work, "--profile", "regulate", "--controller", controller,
                        "--vout-start", start, "--delay-shift-ns", shift,
                        "--window", RECORD_FROM, run_model.REGULATE_WINDOW[1],
                        "--first-rise-ns", FIRST_RISE_NS, "--en-ns", EN_NS)
        wave, events, _, _, _ = run_model.simulate(options)
        values = run_model.figures(wave, events, *run_model.REGULATE_WINDOW)
        values["ready_peak_mv"] = ready_peak(wave, events)
        return values

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(case_run, cases))
    lines = [f"{'law':<7} {'start V':>7} {'shift ns':>8} {'band mV':>8} {'median mV':>9} {'spread':>6} "
             f"{'overrides':>9} {'READY peak mV':>13}"]
    bands, peaks = {}, {}
    for (controller, start, shift), values in zip(cases, results):
        bands.setdefault(controller, []).append(values["ripple_mv"])
        peaks.setdefault(controller, []).append(values["ready_peak_mv"])
        lines.append(f"{controller:<7} {start:7.2f} {shift:8.1f} {values['ripple_mv']:8.2f} "
                     f"{values['median_error_mv']:9.2f} {values['code_spread']:6d} {values['overrides']:9d} "
                     f"{values['ready_peak_mv']:13.1f}")
    for controller, values in bands.items():
        lines.append(f"{controller} law: 10 mA band from {min(values):.1f} to {max(values):.1f} mV, "
                     f"READY peak from {min(peaks[controller]):.1f} to {max(peaks[controller]):.1f} mV")
    return lines


# ------------------------------------------------------------------------------
# Law constants
# ------------------------------------------------------------------------------
# (KP, FORCE_HOLD, OVERRIDE_STEP, BLANK_CYCLES) of each variant; the landed law
# is 1, 3, 2, 4.
LAW_VARIANTS = ((0, 3, 2, 4), (1, 3, 2, 4), (2, 3, 2, 4), (3, 3, 2, 4),
                (1, 1, 2, 4), (1, 2, 2, 4), (1, 3, 0, 4), (1, 3, 4, 4),
                (1, 3, 2, 1), (1, 3, 2, 2))
LAW_LOADS = (1, 5, 10)                  # mA
LAW_CONSTANTS = ("KP", "FORCE_HOLD", "OVERRIDE_STEP", "BLANK_CYCLES")


def law_variant(work, values):
    """A copy of the landed controller in work with the law's constants replaced."""
    text = run_model.CONTROLLER.read_text()
    for name, value in zip(LAW_CONSTANTS, values):
        text, count = re.subn(rf"(localparam int\s+{name}\s*=\s*)\d+;", rf"\g<1>{value};", text)
        if count != 1:
            raise RecordError(f"{run_model.CONTROLLER.name} has no single constant {name}")
    folder = Path(work) / ("law_" + "_".join(str(value) for value in values))
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / run_model.CONTROLLER.name
    if not copy.is_file() or copy.read_text() != text:
        copy.write_text(text)
    return copy


def law(params, work, jobs):
    corner = run_model.read_params(params)["corner"]
    lines = [f"band limit {ACCEPT_BAND[corner]:.1f} mV; KP, FORCE_HOLD, OVERRIDE_STEP, BLANK_CYCLES; loop "
             f"checks at {', '.join(str(load) for load in LAW_LOADS)} mA over the margins; regulate profile "
             f"over {len(STARTS) * len(SHIFTS)} start states and delays; worst of the eight periodic load steps",
             f"{'KP':>2} {'hold':>4} {'step':>4} {'blank':>5} {'failing':>9} {'widest mV':>9} "
             f"{'10 mA band mV':>15} {'READY peak mV':>15} {'steps mV':>9}"]
    for values in LAW_VARIANTS:
        copy = str(law_variant(work, values))
        swept = sweep(params, work, jobs, copy, LAW_LOADS)
        failing, widest = re.search(r"failing a loop check: (\d+ of \d+), widest band ([\d.]+)",
                                    swept[-1]).groups()
        profile = spread(params, work, jobs, (copy,))
        bands, peaks = re.search(r"band from ([\d.]+ to [\d.]+) mV, READY peak from (-?[\d.]+ to -?[\d.]+) mV",
                                 profile[-1]).groups()
        worst_step = max(value for _, value in step_run(params, work, copy))
        lines.append(f"{values[0]:2d} {values[1]:4d} {values[2]:4d} {values[3]:5d} {failing:>9} "
                     f"{float(widest):9.2f} {bands:>15} {peaks:>15} {worst_step:9.1f}")
    return lines


# ------------------------------------------------------------------------------
# Controller's bench
# ------------------------------------------------------------------------------

def checks(params, work, jobs):
    run_model.build(work, run_model.CONTROLLER, True)

    def case_run(load):
        return run_model.run(model(params, work, "--checks", "--load-ma", load,
                                   "--tstop-ns", SWEEP_TSTOP, "--window", *SWEEP_WINDOW,
                                   "--first-rise-ns", FIRST_RISE_NS, "--en-ns", EN_NS))

    cases = LOADS + (OVERLOAD,)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(case_run, cases))
    lines = [f"{'load mA':>7} {'band mV':>8} {'spread':>6} {'overrides':>9} {'checks':>6}  loop checks"]
    check_failures = loop_failures = 0
    for load, values in zip(cases, results):
        check_failures += values["check_failures"]
        if load == OVERLOAD:
            verdict = "not applied, beyond the rated load"
        else:
            misses = loop_misses(values)
            loop_failures += bool(misses)
            verdict = ", ".join(misses) if misses else "met"
        lines.append(f"{load:7d} {values['ripple_mv']:8.2f} {values['code_spread']:6d} {values['overrides']:9d} "
                     f"{values['check_failures']:6d}  {verdict}")
    lines.append(f"check_failures = {check_failures}")
    lines.append(f"loop_failures = {loop_failures}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("record", choices=("sweep", "steps", "spread", "checks", "law"))
    parser.add_argument("--params", required=True, help="the corner's parameter file")
    parser.add_argument("--work", required=True, help="build and run folder")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--controller", default="landed", help="landed, trial, or a controller source file")
    parser.add_argument("--loads", help="comma-separated loads of the sweep, mA (1 to 10 if not given)")
    options = parser.parse_args(argv)
    try:
        params = run_model.read_params(options.params)
        work = Path(options.work).resolve()
        work.mkdir(parents=True, exist_ok=True)
        if options.record == "sweep":
            loads = LOADS if options.loads is None else tuple(int(item) for item in options.loads.split(","))
            lines = sweep(options.params, work, options.jobs, options.controller, loads)
        elif options.record == "steps":
            lines = steps(options.params, work)
        elif options.record == "checks":
            lines = checks(options.params, work, options.jobs)
        elif options.record == "law":
            lines = law(options.params, work, options.jobs)
        else:
            lines = spread(options.params, work, options.jobs, options.controller.split(","))
    except (RecordError, run_model.ModelError) as error:
        print(f"error: records: {error}", file=sys.stderr)
        return 1
    print(f"{options.record} at {params['corner']} ({options.params})")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

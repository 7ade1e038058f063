#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_model.py  --  runs of the real-number core model and their figures
# ------------------------------------------------------------------------------
"""Runs model/model_bench.sv in Icarus and prints its figures as `name = number`."""

import argparse
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from tables import read_columns  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONTROLLER = ROOT / "rtl" / "dcm_controller.sv"
RTL = [ROOT / "rtl" / name for name in ("dcm_clock_gate.sv", "dcm_word_select.sv", "dcm_late_select.sv")]
MODEL = [ROOT / "model" / name for name in ("dcm_core_model.sv", "dcm_comparator_model.sv",
                                            "dcm_clamp_model.sv", "decision_pattern.sv", "decision_walk.sv",
                                            "model_bench.sv")]
# the window law of the drawn phase, kept so the agreement runs can repeat it
WINDOW_LAW = ROOT / "model" / "agreement" / "window_law"
WINDOW_CONTROLLER = WINDOW_LAW / "dcm_controller.sv"
WINDOW_RTL = [ROOT / "rtl" / "dcm_clock_gate.sv", WINDOW_LAW / "dcm_word_select.sv", WINDOW_LAW / "dcm_late_select.sv"]
TRIAL_PATCH = ROOT / "model" / "trial_law.patch"
CHECKS = ROOT / "model" / "controller_checks.sv"
COMPILE = ["iverilog", "-g2012", "-Wall", "-s", "model_bench"]

TARGET = 700.0          # mV
PERIOD = 20.0           # phase period, ns
MASTER = 5.0            # master clock period, ns
STEP = 0.01             # record and resampling grid, ns
DEFAULT_TSTOP = 1200.0  # ns
DEFAULT_WINDOW = 400.0  # ns, ending at the run's end

# regulate bench: 1 mA, 10 mA from 450 ns, 1 mA from 800 ns, 10 ns edges,
# and its 10 mA window of ten periods before the step down
REGULATE_LOAD = ((0.0, 1.0), (450.0, 1.0), (460.0, 10.0), (800.0, 10.0), (810.0, 1.0))
REGULATE_WINDOW = (605.0, 805.0)
REGULATE_TSTOP = 900.0
# the regulator benches' first rising edge of the controller's clock, and EN
BENCH_FIRST_RISE_NS = 3.65
BENCH_EN_NS = 45.1

CORNERS = ("tt", "slow", "fast")
PARAMETERS = ("corner", "vin_v", "unit_cap_pf", "series_res_ohm", "parallel_res_ohm",
              "series_on_ns", "series_off_ns", "parallel_on_ns", "parallel_off_ns", "latch_close_ns",
              "cout_pf", "cout_slope_pf_per_v", "sample_ns", "decide_ns", "trim_step_mv",
              "clamp_source_ma", "clamp_sink_ma", "clamp_delay_ns")

WAVE_COLUMNS = ("time_ns", "vout_v")
EVENT_COLUMNS = ("time_ns", "above_target", "above_lower", "above_upper", "code0", "code1", "code2", "code3",
                 "latched0", "latched1", "latched2", "latched3", "ready", "cal")


class ModelError(Exception):
    """The run cannot give its figures: bad input, failed build or run, or missing data."""


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def read_params(path):
    """{name: value} of a parameter file, corner as a string and every other name as a float."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", text)
        if not match:
            raise ModelError(f"{path}:{number}: '{text[:60]}' is not 'name = value'")
        name, value = match[1], match[2]
        if name not in PARAMETERS:
            raise ModelError(f"{path}:{number}: unknown parameter {name}")
        if name in params:
            raise ModelError(f"{path}:{number}: {name} is given twice")
        if name == "corner":
            if value not in CORNERS:
                raise ModelError(f"{path}:{number}: corner {value} is not one of {', '.join(CORNERS)}")
            params[name] = value
            continue
        try:
            params[name] = float(value)
        except ValueError:
            raise ModelError(f"{path}:{number}: {name} = {value} is not a number") from None
        if not math.isfinite(params[name]):
            raise ModelError(f"{path}:{number}: {name} = {value} is not finite")
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    return params


# ------------------------------------------------------------------------------
# Record files
# ------------------------------------------------------------------------------

def read_table(path, columns):
    """{column: array} of a record file whose first line names exactly the given columns."""
    names, table = read_columns(path, ModelError, scales=(columns[0],), strictly=True)
    if tuple(names) != tuple(columns):
        raise ModelError(f"{path}: the first line must be '{' '.join(columns)}'")
    return {name: table[:, column] for column, name in enumerate(columns)}


def window_rows(table, start, stop):
    """The rows of a table whose time lies in [start, stop)."""
    inside = (table["time_ns"] >= start) & (table["time_ns"] < stop)
    if not np.any(inside):
        raise ModelError(f"no row in the window {start:g} to {stop:g} ns")
    return {name: values[inside] for name, values in table.items()}


# ------------------------------------------------------------------------------
# Band, median and fold
# ------------------------------------------------------------------------------

def whole_periods(start, stop, period=PERIOD):
    periods = (stop - start) / period
    if periods < 1 or abs(periods - round(periods)) > 1e-6:
        raise ModelError(f"window of {stop - start:g} ns is not a whole number of {period:g} ns periods")
    return int(round(periods))


def resample(time, value, start, stop, step=STEP):
    """The waveform on the grid start + k * step, k = 0 .. (stop - start) / step - 1."""
    if stop <= start:
        raise ModelError(f"empty window {start:g} to {stop:g} ns")
    if len(time) < 2 or start < time[0] - step / 2 or stop - step > time[-1] + step / 2:
        raise ModelError(f"window {start:g} to {stop:g} ns lies outside the record "
                         f"({time[0]:g} to {time[-1]:g} ns)")
    count = int(round((stop - start) / step))
    grid = start + step * np.arange(count)
    return grid, np.interp(grid, time, value)


def band(samples):
    """The 1% to 99% band of a set of samples."""
    low, high = np.percentile(samples, [1, 99])
    return float(high - low)


def ripple_and_median(time, vout, start, stop):
    """Band and median of VOUT over a window of whole phase periods, in the units of vout."""
    whole_periods(start, stop)
    _, samples = resample(time, vout, start, stop)
    return band(samples), float(np.median(samples))


def fold(time, vout, start, stop, edge, period=MASTER):
    """Peak-to-peak and time of the minimum after the edge of VOUT less its linear trend, folded.

    The window's samples are averaged by their place after the master rising edges at
    edge + k * period, so a whole number of periods gives every place the same weight.
    """
    whole_periods(start, stop, period)
    grid, samples = resample(time, vout, start, stop)
    slope, offset = np.polyfit(grid - start, samples, 1)
    residual = samples - (offset + slope * (grid - start))
    places = int(round(period / STEP))
    place = np.round((grid - edge) / STEP).astype(np.int64) % places
    average = np.bincount(place, residual, places) / np.bincount(place, minlength=places)
    return float(average.max() - average.min()), float(np.argmin(average) * STEP)


# ------------------------------------------------------------------------------
# Codes and overrides
# ------------------------------------------------------------------------------

def code_spread(codes):
    """Largest difference between the four phase codes in any row of an (edges, 4) array."""
    codes = np.asarray(codes)
    if codes.ndim != 2 or codes.shape[1] != 4 or len(codes) == 0:
        raise ModelError("code spread needs rows of four phase codes")
    return int((codes.max(axis=1) - codes.min(axis=1)).max())


def overrides(ready, above_lower, above_upper):
    """Edges with ready and a threshold decision out of the window."""
    ready, above_lower, above_upper = (np.asarray(values) for values in (ready, above_lower, above_upper))
    if not len(ready) == len(above_lower) == len(above_upper) or len(ready) == 0:
        raise ModelError("overrides need one ready and two decisions at every edge")
    return int(np.count_nonzero((ready == 1) & ((above_lower == 0) | (above_upper == 1))))


def figures(wave, events, start, stop):
    """{name: value} of one run's window from its two records."""
    time, vout = wave["time_ns"], wave["vout_v"] * 1e3
    ripple, median = ripple_and_median(time, vout, start, stop)
    edges = window_rows(events, start, stop)
    expected = int(round((stop - start) / MASTER))
    if len(edges["time_ns"]) != expected:
        raise ModelError(f"{len(edges['time_ns'])} master edges in the window where {expected} are due")
    codes = np.column_stack([edges[f"code{phase}"] for phase in range(4)])
    fold_pp, fold_min = fold(time, vout, start, stop, float(edges["time_ns"][0]))
    return {"ripple_mv": ripple,
            "median_error_mv": median - TARGET,
            "code_spread": code_spread(codes),
            "overrides": overrides(edges["ready"], edges["above_lower"], edges["above_upper"]),
            "fold_pp_mv": fold_pp,
            "fold_min_ns": fold_min}


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

def trial_controller(work, patch=None):
    """A copy of the window law's controller in work with the trial law's patch applied."""
    patch = Path(TRIAL_PATCH if patch is None else patch)
    if not patch.is_file():
        raise ModelError(f"--controller trial needs {patch}, which does not exist")
    targets = re.findall(r"^\+\+\+ (\S+)", patch.read_text(), re.M)
    if not targets or any(Path(target).name != CONTROLLER.name for target in targets):
        raise ModelError(f"{patch} must change {CONTROLLER.name} and nothing else")
    folder = Path(work) / "trial"
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("patch") is None:
        raise ModelError("patch is not on PATH")

    # Patched in a scratch folder and moved into place only when it differs,
    # so that runs in parallel never read a half-written copy.
    scratch = Path(tempfile.mkdtemp(prefix="patch_", dir=folder))
    patched = scratch / CONTROLLER.name
    shutil.copyfile(WINDOW_CONTROLLER, patched)
    result = subprocess.run(["patch", "--batch", "--forward", "--no-backup-if-mismatch", "--reject-file=-",
                             str(patched), str(patch)], capture_output=True, text=True)
    if result.returncode != 0:
        shutil.rmtree(scratch)
        raise ModelError(f"{patch} does not apply to {WINDOW_CONTROLLER.relative_to(ROOT)}:\n"
                         f"{(result.stdout + result.stderr).strip()}")
    copy = folder / CONTROLLER.name
    if not copy.is_file() or copy.read_bytes() != patched.read_bytes():
        os.replace(patched, copy)
    shutil.rmtree(scratch)
    return copy


def controller_source(work, name):
    """The controller source that --controller names: landed, window, trial, or a file."""
    if name == "landed":
        return CONTROLLER
    if name == "window":
        return WINDOW_CONTROLLER
    if name == "trial":
        return trial_controller(work)
    if not Path(name).is_file():
        raise ModelError(f"--controller {name}: no such file")
    return Path(name).resolve()


def build(work, controller, checks=False):
    """The compiled bench for one controller source, reused while no source has changed.

    With checks, the controller's self-checks are compiled in as a second top.
    """
    if shutil.which("iverilog") is None:
        raise ModelError("iverilog is not on PATH")
    window = Path(controller) == WINDOW_CONTROLLER or Path(controller).parent.name == "trial"
    sources = (WINDOW_RTL if window else RTL) + [Path(controller)] + MODEL + ([CHECKS] if checks else [])
    command = COMPILE + (["-s", "controller_checks"] if checks else [])
    digest = hashlib.sha256(" ".join(command).encode())
    for source in sources:
        if not source.is_file():
            raise ModelError(f"{source}: no such source")
        digest.update(str(source).encode() + b"\0" + source.read_bytes() + b"\0")
    if Path(controller) == CONTROLLER:
        variant = "landed"
    elif Path(controller) == WINDOW_CONTROLLER:
        variant = "window"
    elif Path(controller).parent.name == "trial":
        variant = "trial"
    else:
        variant = "law_" + hashlib.sha256(str(controller).encode()).hexdigest()[:12]
    variant += "_checked" if checks else ""
    image = Path(work) / f"model_{variant}.vvp"
    stamp = Path(work) / f"model_{variant}.sha256"
    if image.is_file() and stamp.is_file() and stamp.read_text() == digest.hexdigest():
        return image

    # Built under a temporary name, so that a concurrent run never sees half an image.
    handle, name = tempfile.mkstemp(prefix=f"model_{variant}.", suffix=".partial", dir=work)
    os.close(handle)
    partial = Path(name)
    result = subprocess.run(command + ["-o", str(partial)] + [str(source) for source in sources],
                            capture_output=True, text=True)
    if result.returncode != 0 or not partial.is_file():
        partial.unlink(missing_ok=True)
        raise ModelError(f"the {variant} bench does not compile:\n{(result.stdout + result.stderr).strip()}")
    os.replace(partial, image)
    stamp.write_text(digest.hexdigest())
    return image


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def plan_window(window, tstop):
    """(start, stop, tstop) from the options, with the defaults filled in and checked."""
    if window is None:
        tstop = DEFAULT_TSTOP if tstop is None else tstop
        start, stop = tstop - DEFAULT_WINDOW, tstop
    else:
        start, stop = window
        tstop = stop if tstop is None else tstop
    if start < 0 or stop > tstop:
        raise ModelError(f"window {start:g} to {stop:g} ns must lie inside 0 to {tstop:g} ns")
    if abs(start / STEP - round(start / STEP)) > 1e-6:
        raise ModelError(f"window start {start:g} ns is not on the {STEP * 1e3:g} ps grid")
    whole_periods(start, stop)
    return start, stop, tstop


def plusargs(options, params_file, start, tstop, folder):
    args = [f"+params={params_file}", f"+mode={options.mode}", f"+tstop_ns={tstop:.6f}",
            f"+record_from_ns={start:.6f}", f"+out={folder / 'vout.txt'}", f"+events={folder / 'events.txt'}",
            f"+vout_start={options.vout_start:.9g}", f"+delay_shift_ns={options.delay_shift_ns:.9g}",
            f"+unit_scale={options.unit_scale:.9g}", f"+below_cycles={options.below_cycles}",
            f"+seed={options.seed}"]
    if options.first_rise_ns is not None:
        args.append(f"+first_rise_ns={options.first_rise_ns:.9g}")
    if options.en_ns is not None:
        args.append(f"+en_ns={options.en_ns:.9g}")
    if options.load_pwl is not None:
        if not Path(options.load_pwl).is_file():
            raise ModelError(f"{options.load_pwl}: no such load file")
        args.append(f"+load_pwl={Path(options.load_pwl).resolve()}")
    else:
        args.append(f"+load_ma={options.load_ma:.9g}")
    if options.code is not None:
        args.append(f"+code={options.code}")
    elif options.codes is not None:
        args.append(f"+codes={options.codes}")
    return args


def regulate_load(work):
    """The regulate bench's load as a file in the work folder.

    Written under a temporary name and moved into place, so that runs in parallel in
    the same folder never read it half-written.
    """
    work.mkdir(parents=True, exist_ok=True)
    path = work / "regulate_load.txt"
    text = "".join(f"{time:g} {current:g}\n" for time, current in REGULATE_LOAD)
    if not path.is_file() or path.read_text() != text:
        handle, name = tempfile.mkstemp(prefix="regulate_load.", dir=work)
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(name, path)
    return path


def simulate(options):
    """Builds and runs the bench: (wave, events, window start, window stop, vvp output)."""
    params_file = Path(options.params).resolve()
    read_params(params_file)
    if options.profile == "regulate":
        options.load_pwl = str(regulate_load(Path(options.work)))
        options.window = options.window or REGULATE_WINDOW
        options.tstop_ns = options.tstop_ns or REGULATE_TSTOP
        options.first_rise_ns = BENCH_FIRST_RISE_NS if options.first_rise_ns is None else options.first_rise_ns
        options.en_ns = BENCH_EN_NS if options.en_ns is None else options.en_ns
    start, stop, tstop = plan_window(options.window, options.tstop_ns)
    if options.mode == "held" and options.code is None and options.codes is None:
        raise ModelError("held mode needs --code or --codes")
    if options.below_cycles < 0:
        raise ModelError("--below-cycles must not be negative")

    work = Path(options.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    controller = controller_source(work, options.controller)
    if options.checks and options.mode == "held":
        raise ModelError("the controller's checks need the controller: not in held mode")
    image = build(work, controller, options.checks)

    folder = Path(tempfile.mkdtemp(prefix="run_", dir=work))
    if shutil.which("vvp") is None:
        raise ModelError("vvp is not on PATH")
    result = subprocess.run(["vvp", "-n", str(image)] + plusargs(options, params_file, start, tstop, folder),
                            capture_output=True, text=True, cwd=folder)
    log = (result.stdout + result.stderr).strip()
    (folder / "vvp.log").write_text(log + "\n")
    if result.returncode != 0 or "model_done" not in result.stdout or re.search(r"ERROR|FATAL|sorry", log):
        raise ModelError(f"the model run failed (exit {result.returncode}), see {folder}:\n{log[-2000:]}")

    wave = read_table(folder / "vout.txt", WAVE_COLUMNS)
    events = read_table(folder / "events.txt", EVENT_COLUMNS)
    shutil.rmtree(folder)
    return wave, events, start, stop, result.stdout


def run(options):
    """Builds and runs the bench, and returns its figures."""
    wave, events, start, stop, output = simulate(options)
    values = figures(wave, events, start, stop)
    if options.checks:
        found = re.search(r"^check_failures = (\d+)", output, re.MULTILINE)
        if found is None:
            raise ModelError("the controller's checks printed no count")
        values["check_failures"] = int(found[1])
        for line in output.splitlines():
            if line.startswith(("check:", "check_cases")):
                print(line, file=sys.stderr)
    if options.mode == "closed" and (options.profile == "regulate"
                                     or (options.load_pwl is None and options.load_ma == 10.0)):
        values["ripple_10ma_mv"] = values["ripple_mv"]
    return values


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="parameter file")
    parser.add_argument("--mode", choices=("closed", "held", "forced", "random"), default="closed")
    parser.add_argument("--seed", type=int, default=1, help="seed of the random decisions")
    load = parser.add_mutually_exclusive_group()
    load.add_argument("--load-ma", type=float, default=10.0, help="constant load, mA (10 if no load is given)")
    load.add_argument("--load-pwl", help="load file of 'time_ns current_ma' lines")
    load.add_argument("--profile", choices=("regulate",),
                      help="the regulate bench's load steps, clock, enable and 10 mA window")
    codes = parser.add_mutually_exclusive_group()
    codes.add_argument("--code", type=int, choices=range(16), metavar="K", help="held code of every phase")
    codes.add_argument("--codes", metavar="A,B,C,D", help="held code of each phase")
    parser.add_argument("--below-cycles", type=int, default=0, help="forced cycles below target after ready")
    parser.add_argument("--vout-start", type=float, default=0.7, help="V")
    parser.add_argument("--first-rise-ns", type=float, help="first rising master edge, ns")
    parser.add_argument("--en-ns", type=float, help="EN rises, ns (default ten cycles in)")
    parser.add_argument("--delay-shift-ns", type=float, default=0.0)
    parser.add_argument("--unit-scale", type=float, default=1.0)
    parser.add_argument("--controller", default="landed",
                        help="landed, window (the drawn phase's law), trial, or a controller source file")
    parser.add_argument("--checks", action="store_true", help="compile in the controller's self-checks")
    parser.add_argument("--window", type=float, nargs=2, metavar=("START", "STOP"), help="ns")
    parser.add_argument("--tstop-ns", type=float)
    parser.add_argument("--work", default=str(ROOT / "build" / "model"), help="build and run folder")
    options = parser.parse_args(argv)
    if options.codes is not None and not re.fullmatch(r"(1[0-5]|[0-9])(,(1[0-5]|[0-9])){3}", options.codes):
        parser.error(f"--codes {options.codes} is not four codes from 0 to 15")
    return options


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    try:
        values = run(options)
    except ModelError as error:
        print(f"error: run_model: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

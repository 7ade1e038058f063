#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# agreement.py  --  model against short transistor runs of the same cells
# ------------------------------------------------------------------------------
"""Compares the model with the open-loop transistor runs of model/agreement/.

held:   the four drawn phases and the output node with every code held
forced: the same through the controller, with a fixed decision sequence

Each transistor run's folder holds the data file that its deck wrote. The
model is run with the same stimulus and the corner's parameter file, and both
are measured by the same functions over the same window.
"""

import argparse
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run_model  # noqa: E402
from tables import read_columns  # noqa: E402

TARGET = 700.0          # mV
MASTER = 5.0            # ns
WINDOW = 100.0          # ns, ending at the run's end
TOLERANCE = 0.10
HELD_LOAD = ((0.0, 0.0), (50.0, 0.0), (60.0, 10.0))


class AgreementError(Exception):
    """A run is missing or garbled, so nothing can be compared."""


# ------------------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------------------

def read_data(path, names):
    """{name: array} from a wrdata file with one time column and named vectors."""
    header, table = read_columns(path, AgreementError, least_rows=2)
    header = [name.lower() for name in header]
    missing = [name for name in names if name not in header]
    if missing:
        raise AgreementError(f"{path}: no column {', '.join(missing)}")
    return {name: table[:, header.index(name)] for name in names}


def crossings(time, value, level, rising):
    """Times at which value crosses level upwards (or downwards), interpolated."""
    above = value > level
    index = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    return time[index] + (level - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def measure(time_ns, vout_mv, start, stop, edge):
    """Band, median, and the folded packet over one master period."""
    ripple, median = run_model.ripple_and_median(time_ns, vout_mv, start, stop)
    fold_pp, fold_min = run_model.fold(time_ns, vout_mv, start, stop, edge)
    return {"ripple_mv": ripple, "median_mv": median, "fold_pp_mv": fold_pp, "fold_min_ns": fold_min}


def transistor_held(folder):
    data = read_data(Path(folder) / "held.dat", ("time", "v(vout)", "v(pclk0)"))
    time, vout, clock = data["time"] * 1e9, data["v(vout)"] * 1e3, data["v(pclk0)"]
    edges = crossings(time, clock, float(clock.max()) / 2, True)
    if len(edges) == 0:
        raise AgreementError(f"{folder}: the phase clock never rose")
    stop = float(np.floor(time[-1] / 20.0) * 20.0)
    return measure(time, vout, stop - WINDOW, stop, float(edges[0])), float(edges[0]) % MASTER, stop


def transistor_forced(folder):
    data = read_data(Path(folder) / "forced.dat", ("time", "v(vout)", "v(clk_ctrl)", "v(ready)"))
    time, vout, clock, ready = data["time"] * 1e9, data["v(vout)"] * 1e3, data["v(clk_ctrl)"], data["v(ready)"]
    level = float(clock.max()) / 2
    rises, falls = crossings(time, clock, level, True), crossings(time, clock, level, False)
    ready_at = crossings(time, ready, level, True)
    if len(rises) == 0 or len(falls) == 0 or len(ready_at) == 0:
        raise AgreementError(f"{folder}: no clock edge or no READY")
    stop = float(np.floor(time[-1] / 20.0) * 20.0)
    figures = measure(time, vout, stop - WINDOW, stop, float(rises[-1]))
    figures["ready_ns"] = float(ready_at[0])
    return figures, float(rises[0]) % MASTER, float(falls[0]) % MASTER, stop


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def model_run(arguments, work):
    """Figures of one model run, with the window's waveform kept for the fold."""
    options = run_model.arguments(arguments + ["--work", str(work)])
    return run_model.run(options)


def write_load(path, points):
    path.write_text("".join(f"{time:g} {current:g}\n" for time, current in points))
    return path


def forced_params(params, work, decide):
    """The corner's parameters with the decision presented at the rising edge, as the deck does."""
    lines = []
    for line in Path(params).read_text().splitlines():
        name = line.split("=")[0].strip()
        if name == "sample_ns":
            line = "sample_ns = 0"
        elif name == "decide_ns":
            line = f"decide_ns = {decide:.4f}"
        lines.append(line)
    path = Path(work) / "forced_params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def compare(name, transistor, model, vin):
    """Rows of (figure, transistor, model, error, verdict) for one run pair.

    Band and folded packet are compared by ratio. The median is compared by the
    headroom VIN - 2 VOUT that sets the charge per code, so 10% there is 10% of
    charge.
    """
    rows = []
    for figure in ("ripple_mv", "fold_pp_mv"):
        error = model[figure] / transistor[figure] - 1
        rows.append((f"{name}.{figure}", transistor[figure], model[figure], error, abs(error) <= TOLERANCE))
    headroom = vin * 1e3 - 2 * transistor["median_mv"]
    error = 2 * (transistor["median_mv"] - model["median_mv"]) / headroom
    rows.append((f"{name}.median_mv", transistor["median_mv"], model["median_mv"], error, abs(error) <= TOLERANCE))
    shift = model["fold_min_ns"] - transistor["fold_min_ns"]
    shift = (shift + MASTER / 2) % MASTER - MASTER / 2
    rows.append((f"{name}.fold_min_ns", transistor["fold_min_ns"], model["fold_min_ns"], shift / MASTER,
                 abs(shift) <= TOLERANCE * MASTER))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--params", required=True, help="the corner's parameter file")
    parser.add_argument("--held", required=True, help="run folder of the held deck")
    parser.add_argument("--code", type=int, required=True, help="the held deck's code")
    parser.add_argument("--forced", required=True, help="run folder of the forced deck")
    parser.add_argument("--below", type=int, required=True, help="the forced deck's below-target cycles")
    parser.add_argument("--ramp-start-ns", type=float, default=120.0)
    parser.add_argument("--work", help="model work folder")
    options = parser.parse_args(argv)

    try:
        params = run_model.read_params(options.params)
        work = Path(options.work or tempfile.mkdtemp(prefix="agreement_")).resolve()
        work.mkdir(parents=True, exist_ok=True)
        vin = params["vin_v"]

        held, edge, tstop = transistor_held(options.held)
        held_model = model_run(["--params", options.params, "--mode", "held", "--code", str(options.code),
                                "--load-pwl", str(write_load(work / "held_load.txt", HELD_LOAD)),
                                "--first-rise-ns", f"{edge:.4f}", "--tstop-ns", f"{tstop:g}",
                                "--window", f"{tstop - WINDOW:g}", f"{tstop:g}"], work)
        held_model["median_mv"] = held_model["median_error_mv"] + TARGET

        forced, rise, fall, stop = transistor_forced(options.forced)
        ramp = ((0.0, 0.0), (options.ramp_start_ns, 0.0), (options.ramp_start_ns + options.below * MASTER, 10.0))
        forced_model = model_run(["--params", str(forced_params(options.params, work, (rise - fall) % MASTER)),
                                  "--mode", "forced", "--below-cycles", str(options.below),
                                  "--load-pwl", str(write_load(work / "forced_load.txt", ramp)),
                                  "--first-rise-ns", f"{rise:.4f}", "--en-ns", f"{run_model.BENCH_EN_NS:g}",
                                  "--tstop-ns", f"{stop:g}", "--window", f"{stop - WINDOW:g}", f"{stop:g}"], work)
        forced_model["median_mv"] = forced_model["median_error_mv"] + TARGET
    except (AgreementError, run_model.ModelError) as error:
        print(f"error: agreement: {error}", file=sys.stderr)
        return 1

    rows = compare("held", held, held_model, vin) + compare("forced", forced, forced_model, vin)
    print(f"{'figure':<22} {'transistors':>12} {'model':>10} {'error':>8}  within 10%")
    for figure, transistor, model, error, verdict in rows:
        print(f"{figure:<22} {transistor:12.3f} {model:10.3f} {error * 100:7.1f}%  {'yes' if verdict else 'no'}")
    misses = sum(1 for row in rows if not row[4])
    print(f"agreement_misses = {misses}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

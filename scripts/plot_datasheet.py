#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_datasheet.py  --  the datasheet's plots from model and transistor runs
# ------------------------------------------------------------------------------
"""Draws the datasheet's plots from the data that doc/datasheet.mk leaves."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import calibration  # noqa: E402
import dcm_measure  # noqa: E402
import run_model  # noqa: E402

CORNERS = ("slow", "tt", "fast")
LOADS = tuple(range(1, 11))             # mA
TARGET_MV = 700.0
DRAWS = 1000
LIMIT_MV = calibration.LIMIT_MV         # calibrated offset limit, mV
COLOURS = {"slow": "tab:blue", "tt": "tab:green", "fast": "tab:red"}
PLOTS = ("ripple_efficiency", "load_step", "startup", "offset_histogram")

# Transistor figures at 10 mA: regulate bench, extracted phase, every other block
# a schematic, routed controller's power, CI run of commit 5e59d82 (README.md's
# results table).
TRANSISTOR_10MA = {"slow": {"ripple_mv": 12.0, "efficiency_pct": 56.1},
                   "tt": {"ripple_mv": 16.3, "efficiency_pct": 54.7},
                   "fast": {"ripple_mv": 17.8, "efficiency_pct": 52.8}}
TRANSISTOR_RUN = "CI run of 5e59d82"

# Zoom windows of the load-step plot, ns from each step's start
STEP_BEFORE_NS = 20.0
STEP_AFTER_NS = (150.0, 90.0)           # after the step up, after the step down


class PlotError(Exception):
    """An input is missing or garbled."""


ERRORS = (PlotError, dcm_measure.MeasureError, calibration.CalibrationError, run_model.ModelError)


# ------------------------------------------------------------------------------
# Model load sweep
# ------------------------------------------------------------------------------

def read_model_sweep(path, loads=LOADS):
    """({load: {figure: value}}, header) of run_model.py's figures, one block a load.

    Each block opens with `load_ma = N` and holds run_model.py's `name = number`
    lines, ripple_mv and median_error_mv among them. Lines starting with # are
    the header. Every load must be there once, and no other.
    """
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such model sweep file")
    header, blocks, current = [], {}, None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            header.append(text.lstrip("# ").strip())
            continue
        match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", text)
        if not match:
            raise PlotError(f"{path}:{number}: '{text[:60]}' is not 'name = number'")
        try:
            value = float(match[2])
        except ValueError:
            raise PlotError(f"{path}:{number}: {match[1]} = {match[2]} is not a number") from None
        if not np.isfinite(value):
            raise PlotError(f"{path}:{number}: {match[1]} = {match[2]} is not finite")
        if match[1] == "load_ma":
            if value != round(value) or int(value) in blocks:
                raise PlotError(f"{path}:{number}: load {match[2]} mA is not a new whole load")
            current = int(value)
            blocks[current] = {}
        elif current is None:
            raise PlotError(f"{path}:{number}: {match[1]} comes before any load_ma line")
        elif match[1] in blocks[current]:
            raise PlotError(f"{path}:{number}: {match[1]} is given twice at {current} mA")
        else:
            blocks[current][match[1]] = value
    if sorted(blocks) != sorted(loads):
        raise PlotError(f"{path}: loads {sorted(blocks)} mA where {list(loads)} mA are due")
    for load, figures in blocks.items():
        missing = [name for name in ("ripple_mv", "median_error_mv") if name not in figures]
        if missing:
            raise PlotError(f"{path}: no {', '.join(missing)} at {load} mA (a failed run?)")
    return blocks, " ".join(header)


def ceiling_pct(median_error_mv, vin_v):
    """Efficiency of a lossless 2:1 conversion at the model's median output, %.

    The model's cells move as much charge from VIN in series as they give in
    parallel, so in steady state its input current is half the load's, and
    2 VOUT / VIN is all the efficiency it can show: it models no switch drive,
    bottom-plate, bias or controller loss.
    """
    if vin_v <= 0:
        raise PlotError(f"supply {vin_v} V is not positive")
    return 100.0 * 2.0 * (TARGET_MV + np.asarray(median_error_mv, dtype=float)) * 1e-3 / vin_v


# ------------------------------------------------------------------------------
# Calibration record
# ------------------------------------------------------------------------------

def offsets(path, step_mv, draws=DRAWS):
    """{comparator: (before, after, saturated)} of a calibration record, mV.

    Before is the drawn trip point, after the same moved by the trim that the
    controller searched (calibration.calibrated), and saturated marks the draws
    whose trim ended at 0 or at the top code.
    """
    if not step_mv > 0:
        raise PlotError(f"trim step {step_mv} mV is not positive")
    table = calibration.read_record(path, draws)
    result = {}
    for name in calibration.COMPARATORS:
        trip, trim = table[f"trip_{name}_mv"], table[f"trim_{name}"]
        result[name] = (trip, calibration.calibrated(trip, trim, step_mv),
                        (trim == 0) | (trim == calibration.TRIM_TOP))
    return result


# ------------------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------------------

def read_note(path):
    """First line of a run note: the command and commit that made the data beside it."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no run note (the data's run is not named)")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise PlotError(f"{path}: empty run note")
    return lines[0]


def logic_threshold(data):
    return float(np.median(dcm_measure.vector(data, "v_vin"))) / 2


def step_figures(data):
    """Load steps and the output's extremes after them (dcm_measure's undershoot and overshoot)."""
    time, vout, load = (dcm_measure.vector(data, name) for name in ("time", "v_vout", "i_load"))
    up, down = dcm_measure.load_steps(time, load, 1e-3, 10e-3)
    after_up = (time >= up) & (time <= down)
    after_down = time >= down
    low = int(np.argmin(np.where(after_up, vout, np.inf)))
    high = int(np.argmax(np.where(after_down, vout, -np.inf)))
    return {"up_ns": up * 1e9, "down_ns": down * 1e9,
            "undershoot_mv": (TARGET_MV * 1e-3 - vout[low]) * 1e3, "undershoot_at_ns": time[low] * 1e9,
            "overshoot_mv": (vout[high] - TARGET_MV * 1e-3) * 1e3, "overshoot_at_ns": time[high] * 1e9}


def startup_figures(data):
    """EN's rise and READY's last rise, ns."""
    time = dcm_measure.vector(data, "time")
    threshold = logic_threshold(data)
    enable = dcm_measure.crossings(time, dcm_measure.vector(data, "v_en"), threshold, True)
    ready = dcm_measure.crossings(time, dcm_measure.vector(data, "v_ready"), threshold, True)
    if len(enable) != 1:
        raise PlotError(f"expected one rising edge of EN, found {len(enable)}")
    if len(ready) == 0:
        raise PlotError("READY never rose")
    figures = {"en_ns": float(enable[0]) * 1e9, "ready_ns": float(ready[-1]) * 1e9,
               "ready_after_en_ns": float(ready[-1] - enable[0]) * 1e9}
    try:
        figures["settle_ns"] = dcm_measure.settle_time(time, dcm_measure.vector(data, "v_vout"), float(enable[0]),
                                                       float(ready[-1]), float(time[-1])) * 1e9
    except dcm_measure.NotShown:
        figures["settle_ns"] = None
    return figures


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def caption(figure, text):
    figure.text(0.01, 0.005, text, fontsize=6.5, color="dimgrey", ha="left", va="bottom", wrap=True)


def plot_ripple_efficiency(plt, sweeps, params, output):
    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 4))
    headers = {re.sub(r"model/params/\w+\.txt", "model/params/CORNER.txt", sweeps[corner][1]) for corner in CORNERS}
    if len(headers) != 1:
        raise PlotError("the corners' model sweeps were not made by the same command and commit")
    header = headers.pop()
    for corner in CORNERS:
        blocks = sweeps[corner][0]
        ripple = [blocks[load]["ripple_mv"] for load in LOADS]
        ceiling = ceiling_pct([blocks[load]["median_error_mv"] for load in LOADS], params[corner]["vin_v"])
        left.plot(LOADS, ripple, "-", color=COLOURS[corner], linewidth=1, label=f"{corner}, model")
        right.plot(LOADS, ceiling, "--", color=COLOURS[corner], linewidth=0.8)
        points = TRANSISTOR_10MA[corner]
        left.plot(10, points["ripple_mv"], "o", color=COLOURS[corner], markeredgecolor="black",
                  label=f"{corner}, extracted")
        right.plot(10, points["efficiency_pct"], "o", color=COLOURS[corner], markeredgecolor="black",
                   label=f"{corner}, extracted")
    left.axhline(20, color="grey", linewidth=0.6, linestyle=":")
    left.text(1.1, 20.3, "stretch limit, tt", fontsize=6.5, color="grey")
    left.set_xlabel("load (mA)")
    left.set_ylabel("ripple, 1% to 99% band (mV p-p)")
    left.set_title("Ripple", fontsize=9)
    left.set_ylim(0, 26)
    left.legend(fontsize=6.5, ncol=2, loc="lower right")
    for level, text in ((50, "limit"), (60, "stretch, tt")):
        right.axhline(level, color="grey", linewidth=0.6, linestyle=":")
        right.text(1.1, level + 0.6, text, fontsize=6.5, color="grey")
    right.text(1.1, 79.5, "model: lossless 2:1 ceiling 2 VOUT / VIN (dashed)", fontsize=6.5)
    right.set_xlabel("load (mA)")
    right.set_ylabel("efficiency (%)")
    right.set_title("Efficiency (transistors at 10 mA only)", fontsize=9)
    right.set_ylim(40, 85)
    right.legend(fontsize=6.5, loc="lower right")
    for axes in (left, right):
        axes.set_xticks(LOADS)
        axes.grid(alpha=0.3, linewidth=0.5)
        axes.tick_params(labelsize=7)
    figure.suptitle("Ripple and efficiency against load: model (lines), extracted layout (markers)", fontsize=10)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    caption(figure, f"Lines: real-number model, {header}; start 0.70 V, no delay shift, nominal unit charge; "
                    f"the model prints no efficiency. Markers: transistors, extracted phase layout, regulate "
                    f"bench, {TRANSISTOR_RUN}.")
    figure.savefig(output, dpi=100)
    plt.close(figure)


def plot_load_step(plt, data, note, output):
    figures = step_figures(data)
    time = dcm_measure.vector(data, "time") * 1e9
    vout = dcm_measure.vector(data, "v_vout") * 1e3
    load = dcm_measure.vector(data, "i_load") * 1e3
    figure, axes = plt.subplots(2, 2, figsize=(7, 4), sharey="row",
                                gridspec_kw={"height_ratios": [3, 1], "width_ratios": list(STEP_AFTER_NS)})
    cases = ((figures["up_ns"], STEP_AFTER_NS[0], "1 to 10 mA", figures["undershoot_at_ns"],
              TARGET_MV - figures["undershoot_mv"], f"undershoot {figures['undershoot_mv']:.1f} mV"),
             (figures["down_ns"], STEP_AFTER_NS[1], "10 to 1 mA", figures["overshoot_at_ns"],
              TARGET_MV + figures["overshoot_mv"], f"overshoot {figures['overshoot_mv']:.1f} mV"))
    for column, (step, after, name, at, level, text) in enumerate(cases):
        start, stop = step - STEP_BEFORE_NS, min(step + after, float(time[-1]))
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise PlotError(f"no samples around the step at {step:.1f} ns")
        upper, lower = axes[0][column], axes[1][column]
        upper.plot(time[inside], vout[inside], color="black", linewidth=0.6)
        for mark in (675, 700, 725):
            upper.axhline(mark, color="grey", linewidth=0.5, linestyle=":")
        upper.plot(at, level, "v" if column else "^", color="tab:red", markersize=5)
        upper.set_title(f"{name}, 10% of the edge at {step:.0f} ns\n{text}", fontsize=8)
        lower.plot(time[inside], load[inside], color="tab:blue", linewidth=0.8)
        lower.set_xlabel("time (ns)", fontsize=8)
        for axes_one in (upper, lower):
            axes_one.set_xlim(start, stop)
            axes_one.grid(alpha=0.3, linewidth=0.5)
            axes_one.tick_params(labelsize=7)
    axes[0][0].set_ylabel("VOUT (mV)", fontsize=8)
    axes[0][0].set_ylim(650, 750)
    axes[1][0].set_ylabel("load (mA)", fontsize=8)
    axes[1][0].set_ylim(0, 11)
    figure.suptitle("Load steps at tt: transistors, extracted phase layout", fontsize=10)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    caption(figure, f"Transistors, extracted phase layout (other blocks schematic), controller RTL in d_cosim: {note}.")
    figure.savefig(output, dpi=100)
    plt.close(figure)
    return figures


def plot_startup(plt, data, note, output):
    figures = startup_figures(data)
    time = dcm_measure.vector(data, "time") * 1e9 - figures["en_ns"]
    vout = dcm_measure.vector(data, "v_vout") * 1e3
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(time, vout, color="black", linewidth=0.6)
    for mark in (675, 700, 725):
        upper.axhline(mark, color="grey", linewidth=0.5, linestyle=":")
    ready = figures["ready_after_en_ns"]
    for axes in (upper, lower):
        axes.axvline(ready, color="tab:red", linewidth=0.7, linestyle="--")
        axes.grid(alpha=0.3, linewidth=0.5)
        axes.tick_params(labelsize=7)
    upper.annotate(f"READY {ready:.1f} ns after EN", (ready, 500), xytext=(-6, 0), textcoords="offset points",
                   fontsize=7, color="tab:red", ha="right")
    settle = figures["settle_ns"]
    if settle is not None:
        upper.axvline(settle, color="tab:blue", linewidth=0.7, linestyle="--")
        upper.annotate(f"settled {settle:.0f} ns after EN\n(every 100 ns median within 10 mV)", (settle, 350),
                       xytext=(-6, 0), textcoords="offset points", fontsize=7, color="tab:blue", ha="right")
    upper.set_ylabel("VOUT (mV)", fontsize=8)
    upper.set_ylim(0, 780)
    lower.plot(time, dcm_measure.vector(data, "v_en"), color="tab:grey", linewidth=0.8, label="EN")
    lower.plot(time, dcm_measure.vector(data, "v_ready"), color="tab:red", linewidth=0.8, label="READY")
    lower.set_ylabel("V", fontsize=8)
    lower.set_xlabel("time from EN (ns)", fontsize=8)
    lower.legend(fontsize=7, loc="center right")
    lower.set_xlim(time[0], time[-1])
    figure.suptitle("Start-up at tt into a discharged output, 70 ohm load: transistors, extracted phase layout",
                    fontsize=10)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    caption(figure, f"Transistors, extracted phase layout (other blocks schematic), controller RTL in d_cosim: {note}.")
    figure.savefig(output, dpi=100)
    plt.close(figure)
    return figures


def plot_offsets(plt, spreads, params, note, output):
    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 4))
    before_bins = np.arange(-30, 30.5, 1.0)
    after_bins = np.arange(-2.5, 2.55, 0.1)
    for corner in CORNERS:
        before = np.concatenate([value[0] for value in spreads[corner].values()])
        after = np.concatenate([value[1] for value in spreads[corner].values()])
        saturated = int(sum(np.count_nonzero(value[2]) for value in spreads[corner].values()))
        left.hist(before, bins=before_bins, histtype="step", color=COLOURS[corner],
                  label=f"{corner}: sd {before.std():.1f} mV")
        right.hist(after, bins=after_bins, histtype="step", color=COLOURS[corner],
                   label=f"{corner}: {round(after.min(), 2) + 0.0:+.2f} to {after.max():+.2f} mV, step "
                         f"{params[corner]['trim_step_mv']:.2f}, {saturated} saturated")
    for level in (-LIMIT_MV, LIMIT_MV):
        right.axvline(level, color="grey", linewidth=0.6, linestyle=":")
    left.set_title("before calibration (drawn)", fontsize=9)
    right.set_title("after calibration", fontsize=9)
    for axes in (left, right):
        axes.set_xlabel("trip point offset (mV)", fontsize=8)
        axes.legend(fontsize=6.5, loc="upper left")
        axes.grid(alpha=0.3, linewidth=0.5)
        axes.tick_params(labelsize=7)
    left.set_ylabel(f"comparators (3 x {DRAWS} a corner)", fontsize=8)
    right.set_ylim(0, right.get_ylim()[1] * 1.35)
    left.set_ylim(0, left.get_ylim()[1] * 1.3)
    figure.suptitle("Comparator offsets (model), target, lower and upper pooled", fontsize=10)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    caption(figure, f"Model: {note}; drawn from model/offset_statistics.txt (offset bench, schematic "
                    f"comparators), trims searched by the controller against the model's comparators; dotted: "
                    f"the {LIMIT_MV:g} mV limit.")
    figure.savefig(output, dpi=100)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def load_pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed (pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--runs", default="build/datasheet", help="data folder of doc/datasheet.mk")
    parser.add_argument("--model-sweep", help="folder of CORNER.txt (default RUNS/model_sweep)")
    parser.add_argument("--calibration", help="folder of CORNER/calibration.txt (default RUNS/calibration)")
    parser.add_argument("--regulate", help="regulate bench's wrdata at tt (default RUNS/regulate_tt.dat)")
    parser.add_argument("--startup", help="start-up bench's wrdata at tt (default RUNS/startup_tt.dat)")
    parser.add_argument("--params", default=str(ROOT / "model" / "params"), help="folder of CORNER.txt")
    parser.add_argument("--out", default="doc", help="folder of the PNGs")
    parser.add_argument("--only", help=f"comma-separated plots out of {', '.join(PLOTS)}")
    arguments = parser.parse_args(argv)
    runs = Path(arguments.runs)
    sweep_folder = Path(arguments.model_sweep or runs / "model_sweep")
    calibration_folder = Path(arguments.calibration or runs / "calibration")
    regulate = Path(arguments.regulate or runs / "regulate_tt.dat")
    startup = Path(arguments.startup or runs / "startup_tt.dat")
    chosen = PLOTS if arguments.only is None else tuple(arguments.only.split(","))
    out = Path(arguments.out)
    try:
        unknown = [name for name in chosen if name not in PLOTS]
        if unknown:
            raise PlotError(f"no plot {', '.join(unknown)}; the plots are {', '.join(PLOTS)}")
        if not out.is_dir():
            raise PlotError(f"{out}: no such output folder")
        params = {corner: run_model.read_params(Path(arguments.params) / f"{corner}.txt") for corner in CORNERS}
        # every input is read before anything is drawn, so a bad one leaves no PNG changed
        inputs = {}
        if "ripple_efficiency" in chosen:
            inputs["ripple_efficiency"] = {corner: read_model_sweep(sweep_folder / f"{corner}.txt")
                                           for corner in CORNERS}
        if "load_step" in chosen:
            inputs["load_step"] = (dcm_measure.read_wrdata(regulate), read_note(regulate.with_suffix(".run")))
            step_figures(inputs["load_step"][0])
        if "startup" in chosen:
            inputs["startup"] = (dcm_measure.read_wrdata(startup), read_note(startup.with_suffix(".run")))
            startup_figures(inputs["startup"][0])
        if "offset_histogram" in chosen:
            inputs["offset_histogram"] = ({corner: offsets(calibration_folder / corner / "calibration.txt",
                                                           params[corner]["trim_step_mv"]) for corner in CORNERS},
                                          read_note(calibration_folder / "calibration.run"))
        plt = load_pyplot()
        for name in chosen:
            output = out / f"{name}.png"
            if name == "ripple_efficiency":
                sweeps = inputs[name]
                plot_ripple_efficiency(plt, sweeps, params, output)
                for corner in CORNERS:
                    blocks = sweeps[corner][0]
                    print(f"{name}: model {corner}: ripple_mv " + " ".join(
                        f"{load}:{blocks[load]['ripple_mv']:.1f}" for load in LOADS) + "; ceiling_pct " + " ".join(
                        f"{load}:{ceiling_pct(blocks[load]['median_error_mv'], params[corner]['vin_v']):.1f}"
                        for load in LOADS))
            elif name == "load_step":
                figures = plot_load_step(plt, *inputs[name], output)
                print(f"{name}: steps at {figures['up_ns']:.1f} and {figures['down_ns']:.1f} ns, undershoot "
                      f"{figures['undershoot_mv']:.1f} mV at {figures['undershoot_at_ns']:.1f} ns, overshoot "
                      f"{figures['overshoot_mv']:.1f} mV at {figures['overshoot_at_ns']:.1f} ns")
            elif name == "startup":
                figures = plot_startup(plt, *inputs[name], output)
                settle = "not shown" if figures["settle_ns"] is None else f"{figures['settle_ns']:.1f} ns"
                print(f"{name}: EN at {figures['en_ns']:.1f} ns, READY {figures['ready_after_en_ns']:.1f} ns "
                      f"after EN, settled {settle} after EN")
            else:
                spreads, note = inputs[name]
                plot_offsets(plt, spreads, params, note, output)
                for corner in CORNERS:
                    for comparator, (before, after, saturated) in spreads[corner].items():
                        print(f"{name}: {corner} {comparator}: before mean {before.mean():+.2f} sd "
                              f"{before.std():.2f} mV, after {after.min():+.2f} to {after.max():+.2f} mV, "
                              f"mean {after.mean():+.2f} sd {after.std():.2f} mV, "
                              f"{np.count_nonzero(np.abs(after) > LIMIT_MV)} beyond {LIMIT_MV:g} mV, "
                              f"{np.count_nonzero(saturated)} saturated")
            print(f"wrote {output} ({output.stat().st_size // 1024} kB)")
    except ERRORS as error:
        print(f"error: plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

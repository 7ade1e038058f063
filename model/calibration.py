#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# calibration.py  --  trim search of the model over many offset draws
# ------------------------------------------------------------------------------
"""Calibrated offsets and trim saturation over fixed-seed draws.

The pre-calibration trip points are drawn from a normal distribution with the
mean and sd that the offset bench measured at the corner, the real controller
searches the trims against the model's comparators, and the calibrated trip
point of each comparator is the drawn one moved by its trim.
"""

import argparse
import csv
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run_model  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SOURCES = run_model.RTL + [run_model.CONTROLLER, ROOT / "model" / "dcm_comparator_model.sv",
                           ROOT / "model" / "calibration_bench.sv"]
COMPARATORS = ("target", "lower", "upper")
LIMIT_MV = 2.0
TRIM_MIDDLE = 16
TRIM_TOP = 31


class CalibrationError(Exception):
    """The statistics, the bench or its record is missing or garbled."""


def read_statistics(path, corner):
    """{comparator: (mean, sd)} of the pre-calibration trip points at one corner.

    Lines read `corner comparator mean_mv sd_mv`.
    """
    path = Path(path)
    if not path.is_file():
        raise CalibrationError(f"{path}: no such statistics file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 4:
            raise CalibrationError(f"{path}:{number}: expected 'corner comparator mean_mv sd_mv'")
        try:
            mean, sd = float(fields[2]), float(fields[3])
        except ValueError:
            raise CalibrationError(f"{path}:{number}: not a number") from None
        if not np.isfinite(mean) or not np.isfinite(sd) or sd <= 0:
            raise CalibrationError(f"{path}:{number}: the sd must be positive and both finite")
        if fields[0] == corner:
            found[fields[1]] = (mean, sd)
    missing = [name for name in COMPARATORS if name not in found]
    if missing:
        raise CalibrationError(f"{path}: no {', '.join(missing)} at {corner}")
    return found


def statistics_from_values(path):
    """{(corner, comparator): (mean, sd)} from a sign-off values.csv of the offset bench.

    Each pre-calibration row holds two values at a corner, mean - 3 sd and
    mean + 3 sd of its samples.
    """
    path = Path(path)
    if not path.is_file():
        raise CalibrationError(f"{path}: no such values file")
    bounds = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise CalibrationError(f"{path}: not a values.csv with row, where and value")
        for record in reader:
            found = re.fullmatch(r"precal_offset_(target|lower|upper)", record["row"])
            if not found:
                continue
            where = re.match(r"(tt|slow|fast), 3sigma of (\d+) samples$", record["where"])
            if not where:
                raise CalibrationError(f"{path}: unreadable place '{record['where']}'")
            try:
                value = float(record["value"])
            except ValueError:
                raise CalibrationError(f"{path}: '{record['value']}' is not a number") from None
            bounds.setdefault((where[1], found[1]), []).append(value)
    result = {}
    for corner in ("tt", "slow", "fast"):
        for name in COMPARATORS:
            values = bounds.get((corner, name), [])
            if len(values) != 2:
                raise CalibrationError(f"{path}: {len(values)} bounds of precal_offset_{name} at {corner}, not 2")
            low, high = min(values), max(values)
            result[(corner, name)] = ((low + high) / 2, (high - low) / 6)
    return result


def calibrated(trip_mv, trim, step_mv):
    """Trip point after calibration: each code above the middle lowers it by one step.

    So codes 0 to 31 null trip points from -16 to +15 steps.
    """
    return trip_mv - (trim - TRIM_MIDDLE) * step_mv


def summary(table, step_mv):
    """{comparator: figures} of one record."""
    result = {}
    for name in COMPARATORS:
        trip, trim = table[f"trip_{name}_mv"], table[f"trim_{name}"]
        residual = calibrated(trip, trim, step_mv)
        result[name] = {"residual_min_mv": float(residual.min()),
                        "residual_max_mv": float(residual.max()),
                        "residual_sd_mv": float(residual.std()),
                        "beyond_limit": int(np.count_nonzero(np.abs(residual) > LIMIT_MV)),
                        "saturated": int(np.count_nonzero((trim == 0) | (trim == TRIM_TOP))),
                        "reach_low_mv": -TRIM_MIDDLE * step_mv,
                        "reach_high_mv": (TRIM_TOP - TRIM_MIDDLE) * step_mv,
                        "four_sigma_low_mv": float(trip.mean() - 4 * trip.std()),
                        "four_sigma_high_mv": float(trip.mean() + 4 * trip.std())}
    return result


def read_record(path, draws):
    columns = ["draw"] + [f"trip_{name}_mv" for name in COMPARATORS] + [f"trim_{name}" for name in COMPARATORS]
    try:
        table = run_model.read_table(path, tuple(columns))
    except run_model.ModelError as error:
        raise CalibrationError(str(error)) from None
    if len(table["draw"]) != draws:
        raise CalibrationError(f"{path}: {len(table['draw'])} draws where {draws} were run")
    for name in COMPARATORS:
        trim = table[f"trim_{name}"]
        if np.any((trim < 0) | (trim > TRIM_TOP)) or np.any(trim != np.round(trim)):
            raise CalibrationError(f"{path}: a {name} trim outside 0 to {TRIM_TOP}")
    return table


def run(params, statistics, draws, seed, work):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise CalibrationError("iverilog or vvp is not on PATH")
    work.mkdir(parents=True, exist_ok=True)
    image = work / "calibration.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "calibration_bench", "-o", str(image)]
                            + [str(source) for source in SOURCES], capture_output=True, text=True)
    if result.returncode != 0:
        raise CalibrationError(f"the calibration bench does not compile:\n{result.stderr.strip()}")
    record = work / "calibration.txt"
    arguments = [f"+draws={draws}", f"+seed={seed}", f"+out={record}",
                 f"+trim_step_mv={params['trim_step_mv']}", f"+sample_ns={params['sample_ns']}",
                 f"+decide_ns={params['decide_ns']}"]
    for name in COMPARATORS:
        mean, sd = statistics[name]
        arguments += [f"+{name}_mean_mv={mean}", f"+{name}_sd_mv={sd}"]
    result = subprocess.run(["vvp", "-n", str(image)] + arguments, capture_output=True, text=True, cwd=work)
    if result.returncode != 0 or f"calibration_done draws = {draws}" not in result.stdout:
        raise CalibrationError(f"the calibration bench failed:\n{(result.stdout + result.stderr)[-2000:]}")
    return read_record(record, draws)


def main(argv=None):
    if argv is None:
        argv = sys.argv[1:]
    if argv[:1] == ["statistics"]:
        return main_statistics(argv[1:])
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="the corner's parameter file")
    parser.add_argument("--statistics", required=True, help="pre-calibration trip point statistics")
    parser.add_argument("--draws", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--work", help="build and run folder")
    options = parser.parse_args(argv)
    try:
        if options.draws < 1:
            raise CalibrationError("--draws must be positive")
        params = run_model.read_params(options.params)
        statistics = read_statistics(options.statistics, params["corner"])
        work = Path(options.work or tempfile.mkdtemp(prefix="calibration_")).resolve()
        table = run(params, statistics, options.draws, options.seed, work)
    except (CalibrationError, run_model.ModelError) as error:
        print(f"error: calibration: {error}", file=sys.stderr)
        return 1

    step = params["trim_step_mv"]
    print(f"corner {params['corner']}, {options.draws} draws, seed {options.seed}, trim step {step:.3f} mV")
    print(f"{'comparator':<10} {'mean':>7} {'sd':>6} {'residual':>17} {'sd':>6} {'>2 mV':>6} "
          f"{'saturated':>9} {'reach':>15} {'4 sigma':>17}")
    for name, figures in summary(table, step).items():
        mean, sd = statistics[name]
        print(f"{name:<10} {mean:7.2f} {sd:6.2f} {figures['residual_min_mv']:8.2f} {figures['residual_max_mv']:8.2f} "
              f"{figures['residual_sd_mv']:6.2f} {figures['beyond_limit']:6d} {figures['saturated']:9d} "
              f"{figures['reach_low_mv']:7.1f} {figures['reach_high_mv']:7.1f} "
              f"{figures['four_sigma_low_mv']:8.1f} {figures['four_sigma_high_mv']:8.1f}")
    return 0


def main_statistics(argv):
    parser = argparse.ArgumentParser(description="pre-calibration statistics from the offset bench")
    parser.add_argument("values", help="values.csv of a sign-off run of the offset bench")
    options = parser.parse_args(argv)
    try:
        result = statistics_from_values(options.values)
    except CalibrationError as error:
        print(f"error: calibration: {error}", file=sys.stderr)
        return 1
    print(f"# generated by model/calibration.py statistics from {options.values}")
    print("# corner comparator mean_mv sd_mv of the pre-calibration trip points")
    for (corner, name), (mean, sd) in result.items():
        print(f"{corner:<5} {name:<7} {mean:8.3f} {sd:7.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------------
# test_run_model.py  --  known-answer tests of the core model and its runner
# ------------------------------------------------------------------------------

import difflib
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import run_model as model  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model_params_tt.txt"


def triangle(time, low, high, period):
    phase = (time / period) % 1.0
    return low + (high - low) * (1 - np.abs(2 * phase - 1))


def edit_params(tmp_path, **changes):
    lines = []
    for line in PARAMS.read_text().splitlines():
        name = line.split("=")[0].strip()
        if name in changes:
            if changes[name] is None:
                continue
            line = f"{name} = {changes[name]}"
        lines.append(line)
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("model_work")


def run(work, *options):
    return model.run(model.arguments(["--params", str(PARAMS), "--work", str(work), *options]))


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def test_parameter_file_reads():
    params = model.read_params(PARAMS)
    assert params["corner"] == "tt"
    assert params["vin_v"] == 1.8
    assert params["unit_cap_pf"] == 10.7
    assert params["clamp_delay_ns"] == 0.5
    assert set(params) == set(model.PARAMETERS)


@pytest.mark.parametrize("changes, message", [
    ({"vin_v": None}, "missing vin_v"),
    ({"vin_v": "1.8x"}, "not a number"),
    ({"corner": "nokit"}, "corner nokit"),
    ({"cout_pf": "4100 pF"}, "not 'name = value'"),
])
def test_parameter_file_faults(tmp_path, changes, message):
    with pytest.raises(model.ModelError, match=message):
        model.read_params(edit_params(tmp_path, **changes))


def test_parameter_file_unknown_repeated_missing(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(PARAMS.read_text() + "unit_cap_ff = 3\n")
    with pytest.raises(model.ModelError, match="unknown parameter unit_cap_ff"):
        model.read_params(path)
    path.write_text(PARAMS.read_text() + "vin_v = 1.7\n")
    with pytest.raises(model.ModelError, match="given twice"):
        model.read_params(path)
    with pytest.raises(model.ModelError, match="no such parameter file"):
        model.read_params(tmp_path / "absent.txt")


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def test_record_faults(tmp_path):
    path = tmp_path / "vout.txt"
    with pytest.raises(model.ModelError, match="no such data file"):
        model.read_table(path, model.WAVE_COLUMNS)
    for text, message in [("time vout\n0 0.7\n", "first line"),
                          ("time_ns vout_v\n0 0.7\n0.01 x\n", "unreadable"),
                          ("time_ns vout_v\n0 0.7 1\n", "3 columns"),
                          ("time_ns vout_v\n0 0.7\n0 0.7\n", "runs backwards"),
                          ("time_ns vout_v\n", "no data rows")]:
        path.write_text(text)
        with pytest.raises(model.ModelError, match=message):
            model.read_table(path, model.WAVE_COLUMNS)


# ------------------------------------------------------------------------------
# Band, median and fold
# ------------------------------------------------------------------------------

def test_triangle_band_and_median():
    time = np.arange(0, 400, 0.01)
    ripple, median = model.ripple_and_median(time, triangle(time, 690.0, 710.0, 20.0), 100.0, 300.0)
    assert ripple == pytest.approx(0.98 * 20.0, rel=2e-3)
    assert median == pytest.approx(700.0, abs=1e-2)


def test_median_follows_skew():
    time = np.arange(0, 400, 0.01)
    vout = np.where((time / 20.0) % 1.0 < 0.75, 695.0, 715.0)
    ripple, median = model.ripple_and_median(time, vout, 100.0, 300.0)
    assert median == pytest.approx(695.0)
    assert ripple == pytest.approx(20.0)


def test_window_faults():
    time = np.arange(0, 400, 0.01)
    with pytest.raises(model.ModelError, match="whole number"):
        model.ripple_and_median(time, np.full_like(time, 700.0), 100.0, 290.0)
    with pytest.raises(model.ModelError, match="outside the record"):
        model.ripple_and_median(time, np.full_like(time, 700.0), 300.0, 500.0)


def test_fold_minimum_after_edge():
    # Edges at 2.5 + 5k ns and a window that starts 2.5 ns before one, with
    # the minimum 2 ns after each edge, a trend and a sharp dip.
    time = np.arange(0, 1000, 0.01)
    after_edge = (time - 2.5) % 5.0
    vout = 700.0 + 0.01 * time - 3.0 * np.exp(-((after_edge - 2.0) / 0.3) ** 2)
    pp, minimum = model.fold(time, vout, 800.0, 1000.0, edge=802.5)
    assert minimum == pytest.approx(2.0, abs=0.011)
    assert pp == pytest.approx(3.0, rel=0.02)


def test_fold_peak_to_peak_of_sine():
    time = np.arange(0, 1000, 0.01)
    vout = 700.0 - 2.0 * np.cos(2 * np.pi * (time - 2.5 - 1.0) / 5.0)
    pp, minimum = model.fold(time, vout, 400.0, 600.0, edge=2.5)
    assert pp == pytest.approx(4.0, rel=1e-3)
    assert minimum == pytest.approx(1.0, abs=0.011)


# ------------------------------------------------------------------------------
# Codes and overrides
# ------------------------------------------------------------------------------

def test_code_spread_picks_worst_row():
    rows = [[3, 3, 4, 3], [7, 2, 5, 5], [9, 9, 9, 9]]
    assert model.code_spread(rows) == 5
    assert model.code_spread(rows[::-1]) == 5
    assert model.code_spread([[0, 0, 0, 8]]) == model.code_spread([[8, 0, 0, 0]]) == 8
    with pytest.raises(model.ModelError):
        model.code_spread(np.zeros((0, 4)))
    with pytest.raises(model.ModelError):
        model.code_spread([[1, 2, 3]])


def test_overrides_count_each_side():
    ready = [1, 1, 1, 0, 1]
    lower = [1, 0, 1, 0, 1]
    upper = [0, 0, 1, 1, 0]
    assert model.overrides(ready, lower, upper) == 2
    assert model.overrides(ready[::-1], lower[::-1], upper[::-1]) == 2
    with pytest.raises(model.ModelError):
        model.overrides([1, 1], [1], [0, 0])


def test_missing_edge_fails():
    time = np.arange(800, 1000.005, 0.01)
    wave = {"time_ns": time, "vout_v": np.full_like(time, 0.7)}
    edges = np.arange(802.5, 1000, 5.0)
    events = {name: np.ones_like(edges) for name in model.EVENT_COLUMNS}
    events["time_ns"] = edges
    events["above_upper"] = np.zeros_like(edges)
    values = model.figures(wave, events, 800.0, 1000.0)
    assert values["ripple_mv"] == 0 and values["overrides"] == 0 and values["code_spread"] == 0
    events = {name: column[1:] for name, column in events.items()}
    with pytest.raises(model.ModelError, match="39 master edges"):
        model.figures(wave, events, 800.0, 1000.0)


def test_window_plan():
    assert model.plan_window(None, None) == (800.0, 1200.0, 1200.0)
    assert model.plan_window([400.0, 600.0], None) == (400.0, 600.0, 600.0)
    with pytest.raises(model.ModelError, match="whole number"):
        model.plan_window([400.0, 610.0], None)
    with pytest.raises(model.ModelError, match="inside"):
        model.plan_window([400.0, 600.0], 500.0)


# ------------------------------------------------------------------------------
# Trial law and build
# ------------------------------------------------------------------------------

def test_trial_patch_missing_garbled_or_foreign(tmp_path):
    with pytest.raises(model.ModelError, match="does not exist"):
        model.trial_controller(tmp_path, tmp_path / "absent.patch")
    patch = tmp_path / "trial.patch"
    patch.write_text("--- rtl/dcm_controller.sv\n+++ rtl/dcm_controller.sv\n@@ -1,1 +1,1 @@\n-no such line\n+x\n")
    with pytest.raises(model.ModelError, match="does not apply"):
        model.trial_controller(tmp_path, patch)
    patch.write_text("--- rtl/dcm_word_select.sv\n+++ rtl/dcm_word_select.sv\n")
    with pytest.raises(model.ModelError, match="nothing else"):
        model.trial_controller(tmp_path, patch)


def test_trial_patch_applies_to_a_copy(tmp_path):
    landed = model.WINDOW_CONTROLLER.read_text().splitlines(keepends=True)
    changed = [line.replace("localparam int          HOLD_CYCLES  = 8;", "localparam int          HOLD_CYCLES  = 6;")
               for line in landed]
    patch = tmp_path / "trial.patch"
    patch.write_text("".join(difflib.unified_diff(landed, changed, "rtl/dcm_controller.sv", "rtl/dcm_controller.sv")))
    copy = model.trial_controller(tmp_path, patch)
    assert "HOLD_CYCLES  = 6;" in copy.read_text()
    assert "HOLD_CYCLES  = 8;" in model.WINDOW_CONTROLLER.read_text()


def test_trial_run_without_patch_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "TRIAL_PATCH", tmp_path / "absent.patch")
    assert model.main(["--params", str(PARAMS), "--controller", "trial", "--work", str(tmp_path)]) == 1


def test_failed_compile(tmp_path):
    broken = tmp_path / "dcm_controller.sv"
    broken.write_text("module dcm_controller (input logic clk;\n")
    with pytest.raises(model.ModelError, match="does not compile"):
        model.build(tmp_path, broken)


def test_image_reused(work):
    image = model.build(work, model.CONTROLLER)
    built = image.stat().st_mtime_ns
    assert model.build(work, model.CONTROLLER) == image
    assert image.stat().st_mtime_ns == built


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def test_held_code_settles_at_charge_balance(work):
    # 4 phases x 7 units x 2 halves x Cu x (VIN - 2 VOUT) x settling / 20 ns = 10 mA
    params = model.read_params(PARAMS)
    tau = params["series_res_ohm"] * params["unit_cap_pf"] * 1e-3
    series = math.exp(-(10 + params["series_off_ns"] - params["series_on_ns"]) / tau)
    parallel = math.exp(-(10 + params["parallel_off_ns"] - params["parallel_on_ns"]) / tau)
    settling = (1 - series) * (1 - parallel) / (1 - series * parallel)
    swing = 10.0 * 20.0 / (4 * 7 * 2 * params["unit_cap_pf"] * settling)
    expected = (params["vin_v"] - swing) / 2 * 1e3
    values = run(work, "--mode", "held", "--code", "7", "--load-ma", "10", "--window", "400", "600")
    assert values["median_error_mv"] + 700.0 == pytest.approx(expected, abs=1.0)
    assert values["code_spread"] == 0 and values["overrides"] == 0


@pytest.mark.parametrize("code, vout", [("0", "0.7"), ("15", "0.9")])
def test_held_run_without_load_keeps_its_charge(work, code, vout):
    # Every cell at VOUT and VOUT at VIN / 2, so no path moves any charge.
    values = run(work, "--mode", "held", "--code", code, "--load-ma", "0", "--vout-start", vout,
                 "--window", "200", "400")
    assert values["ripple_mv"] == 0.0
    assert values["median_error_mv"] + 700.0 == pytest.approx(float(vout) * 1e3, abs=1e-6)


def test_forced_sequence_moves_code_sum(work, tmp_path):
    # M cycles below target step the four codes' sum to M, then the pattern
    # 0,0,1,1,1,1,0,0 swings it between M - 2 and M + 2.
    image = model.build(work, model.CONTROLLER)
    events = tmp_path / "events.txt"
    result = subprocess.run(["vvp", "-n", str(image), f"+params={PARAMS}", "+mode=forced", "+below_cycles=12",
                             "+load_ma=3", "+tstop_ns=600", "+record_from_ns=400", f"+events={events}"],
                            capture_output=True, text=True)
    assert result.returncode == 0 and "model_done" in result.stdout
    table = model.read_table(events, model.EVENT_COLUMNS)
    total = sum(table[f"code{phase}"] for phase in range(4))
    assert (total.min(), total.max()) == (10, 14)
    assert np.all(table["above_lower"] == 1) and np.all(table["above_upper"] == 0)


def test_closed_loop_regulates(work):
    values = run(work, "--load-ma", "1", "--tstop-ns", "800", "--window", "600", "800")
    assert abs(values["median_error_mv"]) < 10.0
    assert values["overrides"] == 0
    assert "ripple_10ma_mv" not in values


def test_bad_runs_exit_non_zero(tmp_path, work, capsys):
    options = ["--work", str(work), "--mode", "held", "--code", "7", "--window", "0", "100"]
    assert model.main(["--params", str(tmp_path / "absent.txt"), *options]) == 1
    overlap = edit_params(tmp_path, series_off_ns=2.8)
    assert model.main(["--params", str(overlap), *options]) == 1
    assert "overlap" in capsys.readouterr().err
    assert model.main(["--params", str(PARAMS), "--delay-shift-ns", "-2.5", *options]) == 1
    assert "outside 0 to 10 ns" in capsys.readouterr().err

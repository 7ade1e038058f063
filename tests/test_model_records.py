# ------------------------------------------------------------------------------
# test_model_records.py  --  agreement, calibration and record scripts
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import agreement  # noqa: E402
import calibration  # noqa: E402
import records  # noqa: E402


# ------------------------------------------------------------------------------
# agreement.py
# ------------------------------------------------------------------------------

def write_data(path, names, columns):
    rows = "\n".join(" ".join(f"{value:.9g}" for value in row) for row in zip(*columns))
    path.write_text(" ".join(names) + "\n" + rows + "\n")
    return path


def test_crossings_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(agreement.crossings(time, value, 0.25, True), [0.25, 2.25])
    assert np.allclose(agreement.crossings(time, value, 0.25, False), [1.75, 3.75])


def test_read_data_columns(tmp_path):
    path = write_data(tmp_path / "held.dat", ["time", "v(vout)", "v(pclk0)"],
                      [[0.0, 1e-9, 2e-9], [0.7, 0.71, 0.72], [0.0, 1.8, 0.0]])
    data = agreement.read_data(path, ("time", "v(vout)"))
    assert np.allclose(data["v(vout)"], [0.7, 0.71, 0.72])


def test_read_data_missing_and_garbled(tmp_path):
    with pytest.raises(agreement.AgreementError):
        agreement.read_data(tmp_path / "none.dat", ("time",))
    path = write_data(tmp_path / "short.dat", ["time", "v(vout)"], [[0.0, 1.0], [0.7, 0.7]])
    with pytest.raises(agreement.AgreementError):
        agreement.read_data(path, ("time", "v(pclk0)"))
    path.write_text("time v(vout)\n0 0.7\n1e-9 oops\n")
    with pytest.raises(agreement.AgreementError):
        agreement.read_data(path, ("time", "v(vout)"))
    path.write_text("time v(vout)\n2e-9 0.7\n1e-9 0.7\n")
    with pytest.raises(agreement.AgreementError):
        agreement.read_data(path, ("time", "v(vout)"))


def test_compare_median_by_headroom():
    transistor = {"ripple_mv": 10.0, "fold_pp_mv": 4.0, "median_mv": 725.0, "fold_min_ns": 3.0}
    # headroom 1800 - 1450 = 350 mV; 15 mV of median is 30 mV of headroom, 8.6%
    model = {"ripple_mv": 10.9, "fold_pp_mv": 3.0, "median_mv": 740.0, "fold_min_ns": 0.1}
    rows = {row[0]: row for row in agreement.compare("held", transistor, model, 1.8)}
    assert rows["held.ripple_mv"][3] == pytest.approx(0.09) and rows["held.ripple_mv"][4]
    assert rows["held.fold_pp_mv"][3] == pytest.approx(-0.25) and not rows["held.fold_pp_mv"][4]
    assert rows["held.median_mv"][3] == pytest.approx(-30.0 / 350.0)
    assert rows["held.median_mv"][4]
    # 3.0 to 0.1 ns is 2.1 ns later around the 5 ns period, not 2.9 ns earlier
    assert rows["held.fold_min_ns"][3] == pytest.approx(2.1 / 5.0)
    assert not rows["held.fold_min_ns"][4]


# ------------------------------------------------------------------------------
# calibration.py
# ------------------------------------------------------------------------------

def test_calibrated_trip_moves_one_step_a_code():
    assert calibration.calibrated(3.0, 18, 1.5) == pytest.approx(0.0)
    assert calibration.calibrated(-3.0, 14, 1.5) == pytest.approx(0.0)
    assert calibration.calibrated(-3.0, 18, 1.5) == pytest.approx(-6.0)


def test_summary_counts_limit_and_saturation():
    table = {"trip_target_mv": np.array([0.5, 40.0]), "trim_target": np.array([16, 31]),
             "trip_lower_mv": np.array([-0.5, -3.0]), "trim_lower": np.array([16, 14]),
             "trip_upper_mv": np.array([2.9, -40.0]), "trim_upper": np.array([16, 0])}
    result = calibration.summary(table, 1.5)
    assert result["target"]["beyond_limit"] == 1 and result["target"]["saturated"] == 1
    assert result["target"]["residual_max_mv"] == pytest.approx(40.0 - 15 * 1.5)
    assert result["lower"]["beyond_limit"] == 0 and result["lower"]["saturated"] == 0
    assert result["upper"]["residual_min_mv"] == pytest.approx(-40.0 + 16 * 1.5)
    assert result["upper"]["residual_max_mv"] == pytest.approx(2.9)
    assert result["target"]["reach_low_mv"] == pytest.approx(-24.0)
    assert result["target"]["reach_high_mv"] == pytest.approx(22.5)


def test_read_statistics(tmp_path):
    path = tmp_path / "statistics.txt"
    path.write_text("# corner comparator mean sd\ntt target -1.0 5.0\ntt lower 2.0 6.0\ntt upper 0.5 5.5\n"
                    "fast target 9 9\n")
    assert calibration.read_statistics(path, "tt")["lower"] == (2.0, 6.0)
    with pytest.raises(calibration.CalibrationError):
        calibration.read_statistics(path, "slow")
    path.write_text("tt target -1.0\n")
    with pytest.raises(calibration.CalibrationError):
        calibration.read_statistics(path, "tt")
    path.write_text("tt target -1.0 -5\ntt lower 2.0 6.0\ntt upper 0.5 5.5\n")
    with pytest.raises(calibration.CalibrationError):
        calibration.read_statistics(path, "tt")
    with pytest.raises(calibration.CalibrationError):
        calibration.read_statistics(tmp_path / "none.txt", "tt")


def test_read_record_rejects_short_or_wrong(tmp_path):
    path = tmp_path / "calibration.txt"
    header = "draw trip_target_mv trip_lower_mv trip_upper_mv trim_target trim_lower trim_upper\n"
    path.write_text(header + "0 1.0 2.0 3.0 16 15 14\n")
    assert len(calibration.read_record(path, 1)["draw"]) == 1
    with pytest.raises(calibration.CalibrationError):
        calibration.read_record(path, 2)
    path.write_text(header + "0 1.0 2.0 3.0 16 15 32\n")
    with pytest.raises(calibration.CalibrationError):
        calibration.read_record(path, 1)


# ------------------------------------------------------------------------------
# records.py
# ------------------------------------------------------------------------------

def test_step_load_alternates():
    points = records.step_load()
    levels = [current for _, current in points[2::2]]
    assert levels[:4] == [10.0, 1.0, 10.0, 1.0]
    assert points[2][0] - points[1][0] == pytest.approx(records.EDGE)


def test_step_extremes_direction_and_sign():
    points = [(0.0, 1.0), (100.0, 1.0), (110.0, 10.0), (200.0, 10.0), (210.0, 1.0)]
    time = np.arange(0.0, 300.0, 1.0)
    vout = np.full_like(time, 700.0)
    vout[150] = 660.0           # after the step up
    vout[250] = 745.0           # after the step down
    vout[50] = 600.0            # before any step, not counted
    result = records.step_extremes(time, vout, points)
    assert result[0] == ("1 to 10 mA, undershoot", pytest.approx(40.0))
    assert result[1] == ("10 to 1 mA, overshoot", pytest.approx(45.0))


def test_loop_misses():
    assert records.loop_misses({"ripple_mv": 24.0, "code_spread": 1, "overrides": 0}) == []
    assert records.loop_misses({"ripple_mv": 26.0, "code_spread": 2, "overrides": 1}) == \
        ["band", "spread", "override"]


def test_statistics_from_values(tmp_path):
    rows = ["row,where,value,unit,netlist", "offset_target,tt sample 1,0.3,mV,schematic"]
    for corner in ("tt", "slow", "fast"):
        for name in ("target", "lower", "upper"):
            # mean 1, sd 2 at tt target; given high bound first elsewhere
            low, high = (-5.0, 7.0) if (corner, name) == ("tt", "target") else (-3.0, 3.0)
            first, second = (high, low) if corner == "fast" else (low, high)
            rows += [f'precal_offset_{name},"{corner}, 3sigma of 10 samples",{first},mV,schematic',
                     f'precal_offset_{name},"{corner}, 3sigma of 10 samples",{second},mV,schematic']
    path = tmp_path / "values.csv"
    path.write_text("\n".join(rows) + "\n")
    result = calibration.statistics_from_values(path)
    assert result[("tt", "target")] == (pytest.approx(1.0), pytest.approx(2.0))
    assert result[("fast", "upper")] == (pytest.approx(0.0), pytest.approx(1.0))
    path.write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(calibration.CalibrationError):
        calibration.statistics_from_values(path)
    path.write_text("\n".join(rows).replace(",7.0,", ",seven,") + "\n")
    with pytest.raises(calibration.CalibrationError):
        calibration.statistics_from_values(path)
    with pytest.raises(calibration.CalibrationError):
        calibration.statistics_from_values(tmp_path / "none.csv")


# ------------------------------------------------------------------------------
# records.py law variants
# ------------------------------------------------------------------------------

def test_law_variant_replaces_each_constant(tmp_path):
    copy = records.law_variant(tmp_path, (3, 1, 4, 2)).read_text()
    assert "localparam int          KP            = 3;" in copy
    assert "localparam int          FORCE_HOLD    = 1;" in copy
    assert "localparam int          OVERRIDE_STEP = 4;" in copy
    assert "localparam int          BLANK_CYCLES = 2;" in copy
    landed = records.run_model.CONTROLLER.read_text()
    assert "KP            = 1;" in landed and "BLANK_CYCLES = 4;" in landed


def test_law_variant_needs_each_constant(tmp_path, monkeypatch):
    source = tmp_path / "dcm_controller.sv"
    source.write_text("localparam int KP = 1;\nlocalparam int FORCE_HOLD = 3;\n")
    monkeypatch.setattr(records.run_model, "CONTROLLER", source)
    with pytest.raises(records.RecordError, match="OVERRIDE_STEP"):
        records.law_variant(tmp_path / "work", (1, 3, 2, 4))

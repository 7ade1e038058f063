# ------------------------------------------------------------------------------
# test_plot_datasheet.py  --  the datasheet plots' reading code (no matplotlib)
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_datasheet as plot  # noqa: E402

NS = 1e-9


def sweep_text(loads, skip=None):
    lines = ["# model/run_model.py --params model/params/tt.txt, commit abc1234"]
    for load in loads:
        lines.append(f"load_ma = {load}")
        if skip != load:
            lines.append(f"ripple_mv = {load * 1.5:.4f}")
        lines += [f"median_error_mv = {load / 10:.4f}", "code_spread = 1", "overrides = 0"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Model sweep
# ------------------------------------------------------------------------------

def test_model_sweep_known_answer(tmp_path):
    path = tmp_path / "tt.txt"
    path.write_text(sweep_text(range(1, 11)))
    blocks, header = plot.read_model_sweep(path)
    assert sorted(blocks) == list(range(1, 11))
    assert blocks[4]["ripple_mv"] == pytest.approx(6.0)
    assert blocks[10]["median_error_mv"] == pytest.approx(1.0)
    assert blocks[3]["overrides"] == 0
    assert "commit abc1234" in header


@pytest.mark.parametrize("text, message", [
    (sweep_text(range(1, 10)), "loads"),
    (sweep_text(range(1, 11), skip=7), "no ripple_mv at 7 mA"),
    (sweep_text(range(1, 11)).replace("ripple_mv = 3.0000", "ripple_mv = x"), "not a number"),
    (sweep_text(range(1, 11)).replace("ripple_mv = 3.0000", "ripple_mv = nan"), "not finite"),
    (sweep_text(range(1, 11)).replace("ripple_mv = 3.0000", "error: run_model: failed"), "not 'name = number'"),
    ("ripple_mv = 1.0\n" + sweep_text(range(1, 11)), "before any load_ma"),
    (sweep_text(range(1, 11)) + "load_ma = 3\n", "not a new whole load"),
    ("", "loads"),
])
def test_model_sweep_garbled(tmp_path, text, message):
    path = tmp_path / "tt.txt"
    path.write_text(text)
    with pytest.raises(plot.PlotError, match=message):
        plot.read_model_sweep(path)


def test_model_sweep_missing(tmp_path):
    with pytest.raises(plot.PlotError, match="no such model sweep"):
        plot.read_model_sweep(tmp_path / "none.txt")


def test_ceiling_is_lossless_two_to_one():
    assert plot.ceiling_pct(0.0, 1.8) == pytest.approx(100 * 1.4 / 1.8)
    assert np.allclose(plot.ceiling_pct([0.0, 9.0], 1.4), [100.0, 100 * 1.418 / 1.4])
    with pytest.raises(plot.PlotError):
        plot.ceiling_pct(0.0, 0.0)


# ------------------------------------------------------------------------------
# Calibration record
# ------------------------------------------------------------------------------

def write_record(path, rows):
    path.write_text("draw trip_target_mv trip_lower_mv trip_upper_mv trim_target trim_lower trim_upper\n"
                    + "".join(" ".join(str(value) for value in row) + "\n" for row in rows))
    return path


def test_offsets_known_answer(tmp_path):
    # trim 18 is two codes above the middle (16): the trip point moves down two steps
    path = write_record(tmp_path / "calibration.txt", [(0, 2.9, -5.0, 0.5, 18, 12, 16),
                                                       (1, -30.0, 1.3, 0.1, 0, 17, 31)])
    result = plot.offsets(path, 1.2, draws=2)
    before, after, saturated = result["target"]
    assert np.allclose(before, [2.9, -30.0])
    assert np.allclose(after, [2.9 - 2.4, -30.0 + 16 * 1.2])
    assert list(saturated) == [False, True]
    assert np.allclose(result["lower"][1], [-5.0 + 4 * 1.2, 1.3 - 1.2])
    assert np.allclose(result["upper"][1], [0.5, 0.1 - 15 * 1.2])
    assert list(result["upper"][2]) == [False, True]


def test_offsets_garbled(tmp_path):
    path = write_record(tmp_path / "short.txt", [(0, 2.9, -5.0, 0.5, 18, 12, 16)])
    with pytest.raises(plot.calibration.CalibrationError, match="1 draws where 2"):
        plot.offsets(path, 1.2, draws=2)
    path = write_record(tmp_path / "trim.txt", [(0, 2.9, -5.0, 0.5, 18, 40, 16)])
    with pytest.raises(plot.calibration.CalibrationError, match="trim outside"):
        plot.offsets(path, 1.2, draws=1)
    path = tmp_path / "columns.txt"
    path.write_text("draw trip_target_mv\n0 1.0\n")
    with pytest.raises(plot.calibration.CalibrationError, match="first line"):
        plot.offsets(path, 1.2, draws=1)
    with pytest.raises(plot.calibration.CalibrationError, match="no such"):
        plot.offsets(tmp_path / "none.txt", 1.2, draws=1)
    with pytest.raises(plot.PlotError, match="not positive"):
        plot.offsets(path, 0.0, draws=1)


# ------------------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------------------

def test_step_figures_known_answer():
    time = np.linspace(0, 900 * NS, 9001)
    load = np.interp(time, np.array([0, 450, 460, 800, 810, 900]) * NS, [1e-3, 1e-3, 10e-3, 10e-3, 1e-3, 1e-3])
    vout = np.full_like(time, 0.700)
    vout[(time > 470 * NS) & (time < 480 * NS)] = 0.660
    vout[(time > 820 * NS) & (time < 830 * NS)] = 0.745
    data = {"time": time, "v_vout": vout, "i_load": load}
    figures = plot.step_figures(data)
    assert figures["up_ns"] == pytest.approx(451.0, abs=0.01)
    assert figures["down_ns"] == pytest.approx(801.0, abs=0.01)
    assert figures["undershoot_mv"] == pytest.approx(40.0)
    assert figures["overshoot_mv"] == pytest.approx(45.0)
    assert 470 < figures["undershoot_at_ns"] < 480
    assert 820 < figures["overshoot_at_ns"] < 830


def test_step_figures_need_two_steps():
    time = np.linspace(0, 900 * NS, 901)
    data = {"time": time, "v_vout": np.full_like(time, 0.7), "i_load": np.full_like(time, 1e-3)}
    with pytest.raises(plot.dcm_measure.MeasureError, match="one step up"):
        plot.step_figures(data)


def test_startup_figures_known_answer():
    time = np.linspace(0, 500 * NS, 5001)
    data = {"time": time, "v_vin": np.full_like(time, 1.8),
            "v_en": np.where(time >= 45 * NS, 1.8, 0.0),
            "v_ready": np.where(time >= 125 * NS, 1.8, 0.0),
            "v_vout": np.where(time >= 200 * NS, 0.700, 0.3)}
    figures = plot.startup_figures(data)
    assert figures["en_ns"] == pytest.approx(44.95, abs=0.1)
    assert figures["ready_after_en_ns"] == pytest.approx(80.0, abs=0.1)
    assert figures["settle_ns"] is not None and figures["settle_ns"] > 80.0


def test_startup_figures_without_ready():
    time = np.linspace(0, 500 * NS, 501)
    data = {"time": time, "v_vin": np.full_like(time, 1.8), "v_en": np.where(time >= 45 * NS, 1.8, 0.0),
            "v_ready": np.zeros_like(time), "v_vout": np.zeros_like(time)}
    with pytest.raises(plot.PlotError, match="READY never rose"):
        plot.startup_figures(data)


def test_run_note(tmp_path):
    path = tmp_path / "regulate_tt.run"
    path.write_text("\nsignoff sim signoff/regulator.toml regulate --corner tt, commit abc1234\n")
    assert plot.read_note(path) == "signoff sim signoff/regulator.toml regulate --corner tt, commit abc1234"
    path.write_text("\n \n")
    with pytest.raises(plot.PlotError, match="empty"):
        plot.read_note(path)
    with pytest.raises(plot.PlotError, match="no run note"):
        plot.read_note(tmp_path / "none.run")


# ------------------------------------------------------------------------------
# Main: a bad input stops the script before anything is drawn
# ------------------------------------------------------------------------------

def test_main_stops_on_missing_input(tmp_path, capsys):
    status = plot.main(["--runs", str(tmp_path), "--out", str(tmp_path), "--only", "ripple_efficiency"])
    assert status == 1
    assert "no such model sweep file" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


def test_main_stops_on_garbled_data(tmp_path, capsys):
    (tmp_path / "startup_tt.dat").write_text("time v(vout)\n0 0.1\nbad 0.2\n")
    status = plot.main(["--runs", str(tmp_path), "--out", str(tmp_path), "--only", "startup"])
    assert status == 1
    assert "unreadable number" in capsys.readouterr().err


def test_main_rejects_unknown_plot(tmp_path, capsys):
    assert plot.main(["--runs", str(tmp_path), "--out", str(tmp_path), "--only", "bode"]) == 1
    assert "no plot bode" in capsys.readouterr().err

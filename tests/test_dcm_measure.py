# ------------------------------------------------------------------------------
# test_dcm_measure.py  --  known-answer tests of the bench measurements
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import dcm_measure as measure  # noqa: E402

NS = 1e-9


def triangle(time, low, high, period):
    phase = (time / period) % 1.0
    return low + (high - low) * (1 - np.abs(2 * phase - 1))


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")
    return path


# ------------------------------------------------------------------------------
# Ripple and median
# ------------------------------------------------------------------------------

def test_triangle_band_and_median():
    time = np.linspace(0, 400 * NS, 40001)
    vout = triangle(time, 0.690, 0.710, 20 * NS)
    ripple, median = measure.ripple_and_median(time, vout, 100 * NS, 300 * NS)
    assert ripple == pytest.approx(0.98 * 0.020, rel=2e-3)
    assert median == pytest.approx(0.700, abs=1e-5)


def test_median_follows_skew():
    time = np.linspace(0, 400 * NS, 40001)
    # Output sits low for three quarters of each period
    vout = np.where((time / (20 * NS)) % 1.0 < 0.75, 0.695, 0.715)
    ripple, median = measure.ripple_and_median(time, vout, 100 * NS, 300 * NS)
    assert median == pytest.approx(0.695, abs=1e-6)
    assert ripple == pytest.approx(0.020, abs=1e-6)


def test_window_must_be_whole_periods():
    time = np.linspace(0, 400 * NS, 4001)
    with pytest.raises(measure.MeasureError, match="whole number"):
        measure.ripple_and_median(time, np.full_like(time, 0.7), 100 * NS, 290 * NS)


def test_window_outside_run():
    time = np.linspace(0, 200 * NS, 2001)
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.ripple_and_median(time, np.full_like(time, 0.7), 100 * NS, 300 * NS)


# ------------------------------------------------------------------------------
# Power and efficiency
# ------------------------------------------------------------------------------

def test_mean_power_of_pulsed_current():
    time = np.linspace(0, 200 * NS, 20001)
    amps = np.where((time / (20 * NS)) % 1.0 < 0.25, 8e-3, 0.0)
    power = measure.mean_power(time, np.full_like(time, 1.8), amps, 0, 200 * NS)
    assert power == pytest.approx(1.8 * 2e-3, rel=1e-3)


def test_efficiency_ratio_and_signs():
    assert measure.efficiency(7e-3, 10e-3) == pytest.approx(0.7)
    with pytest.raises(measure.MeasureError):
        measure.efficiency(7e-3, -10e-3)
    with pytest.raises(measure.MeasureError):
        measure.efficiency(-7e-3, 10e-3)


# ------------------------------------------------------------------------------
# Events
# ------------------------------------------------------------------------------

def load_waveform(time, up, down):
    return np.interp(time, [0, up, up + 10 * NS, down, down + 10 * NS, 1], [1e-3, 1e-3, 10e-3, 10e-3, 1e-3, 1e-3])


def test_load_steps_found_at_their_starts():
    time = np.linspace(0, 900 * NS, 90001)
    up, down = measure.load_steps(time, load_waveform(time, 350 * NS, 750 * NS), 1e-3, 10e-3)
    assert up == pytest.approx(351 * NS, abs=0.05 * NS)
    assert down == pytest.approx(751 * NS, abs=0.05 * NS)


def test_load_steps_in_wrong_order_fail():
    time = np.linspace(0, 900 * NS, 9001)
    load = 11e-3 - load_waveform(time, 350 * NS, 750 * NS)
    with pytest.raises(measure.MeasureError):
        measure.load_steps(time, load, 1e-3, 10e-3)


def clock_wave(time):
    return np.where((time / (5 * NS)) % 1.0 < 0.5, 1.8, 0.0)


def test_overrides_count_both_sides():
    time = np.linspace(0, 200 * NS, 200001)
    clock = clock_wave(time)
    lower = np.full_like(time, 1.8)
    upper = np.zeros_like(time)
    # Three master cycles below the lower threshold, then two above the upper one
    lower[(time > 52 * NS) & (time < 67 * NS)] = 0.0
    upper[(time > 122 * NS) & (time < 132 * NS)] = 1.8
    assert measure.overrides(time, clock, lower, upper, 0, 200 * NS, 0.9) == 5
    assert measure.overrides(time, clock, lower, upper, 100 * NS, 200 * NS, 0.9) == 2


def test_settle_on_step():
    time = np.linspace(0, 800 * NS, 80001)
    vout = np.where(time < 300 * NS, 0.0, 0.7)
    settled = measure.settle_time(time, vout, 20 * NS, 100 * NS, 800 * NS)
    assert settled == pytest.approx(330 * NS, abs=5.1 * NS)


def test_settle_waits_for_ready():
    time = np.linspace(0, 800 * NS, 80001)
    vout = np.where(time < 300 * NS, 0.0, 0.7)
    settled = measure.settle_time(time, vout, 20 * NS, 500 * NS, 800 * NS)
    assert settled == pytest.approx(480 * NS, abs=1e-12)


def test_settle_on_falling_output_is_not_shown():
    time = np.linspace(0, 800 * NS, 80001)
    vout = np.where(time < 300 * NS, 0.7, 0.0)
    with pytest.raises(measure.NotShown):
        measure.settle_time(time, vout, 20 * NS, 100 * NS, 800 * NS)


def test_settle_too_late_to_show():
    time = np.linspace(0, 800 * NS, 80001)
    vout = np.where(time < 700 * NS, 0.0, 0.7)
    with pytest.raises(measure.NotShown):
        measure.settle_time(time, vout, 20 * NS, 100 * NS, 800 * NS)


# ------------------------------------------------------------------------------
# Whole regulate bench on a made-up run
# ------------------------------------------------------------------------------

def regulate_data(first_dip, second_dip):
    time = np.linspace(0, 900 * NS, 90001)
    vout = triangle(time, 0.696, 0.704, 20 * NS)
    # Two dips after the up-step and a bump after the down-step
    vout -= first_dip * np.exp(-(((time - 380 * NS) / (5 * NS)) ** 2))
    vout -= second_dip * np.exp(-(((time - 420 * NS) / (5 * NS)) ** 2))
    vout += 0.050 * np.exp(-(((time - 790 * NS) / (5 * NS)) ** 2))
    return {"time": time, "v_vout": vout, "i_load": load_waveform(time, 350 * NS, 750 * NS),
            "v_vin": np.full_like(time, 1.8), "i_vin": np.full_like(time, 8e-3),
            "v_vref": np.full_like(time, 0.7), "i_vref": np.zeros_like(time),
            "v_vrefl": np.full_like(time, 0.675), "i_vrefl": np.zeros_like(time),
            "v_vrefh": np.full_like(time, 0.725), "i_vrefh": np.zeros_like(time),
            "v_clk": np.full_like(time, 0.9), "i_clk": np.full_like(time, 1e-4),
            "v_en": np.full_like(time, 1.8), "i_en": np.zeros_like(time),
            "v_clk_ctrl": clock_wave(time), "v_above_lower": np.full_like(time, 1.8),
            "v_above_upper": np.zeros_like(time), "v_ready": np.where(time < 100 * NS, 0.0, 1.8)}


@pytest.mark.parametrize("first, second", [(0.030, 0.060), (0.060, 0.030)])
def test_regulate_figures(monkeypatch, first, second):
    monkeypatch.setattr(measure, "controller_power", lambda folder, corner, start, stop: 0.2e-3)
    monkeypatch.setattr(measure, "read_phase_codes", lambda path: None)
    monkeypatch.setattr(measure, "code_spread", lambda codes, start, stop: 1 if start < 400 * NS else 0)
    figures = measure.bench_regulate(regulate_data(first, second), "tt", Path("."))
    assert figures["undershoot_mv"] == pytest.approx(64, abs=0.5)
    assert figures["overshoot_mv"] == pytest.approx(54, abs=0.5)
    assert figures["median_10ma_error_mv"] == pytest.approx(0, abs=0.5)
    assert figures["ripple_10ma_mv"] == pytest.approx(0.98 * 8, abs=0.05)
    # 7 mW out against 1.8 V * 8 mA + 0.09 mW of clock + 0.2 mW of controller
    assert figures["efficiency_10ma_pct"] == pytest.approx(100 * 7e-3 / (14.4e-3 + 0.09e-3 + 0.2e-3), rel=2e-3)
    assert figures["overrides"] == 0
    assert figures["code_spread"] == 1
    # back after the dip at 420 ns (70 ns after the step) and the bump at
    # 790 ns (40 ns after its step)
    assert 60 <= figures["recovery_up_ns"] <= 80
    assert 30 <= figures["recovery_down_ns"] <= 50
    # Undisturbed from READY at 100 ns, 51 ns before the 1 mA window, which
    # ends where the up-step's 10% point lies, 1 ns after the step starts.
    assert figures["recovery_ready_ns"] == pytest.approx(0, abs=1e-6)
    assert figures["settled_before_1ma_ns"] == pytest.approx(51, abs=0.01)
    assert figures["settled_before_10ma_ns"] == pytest.approx(200 - figures["recovery_up_ns"], abs=1e-6)
    assert figures["ready_peak_mv"] == pytest.approx(4, abs=0.05)


# ------------------------------------------------------------------------------
# Highest output after READY
# ------------------------------------------------------------------------------
# A 30 mV bump 60 ns after READY counts, a 50 mV one 120 ns after it and a
# 70 mV one before it do not.

def bumped(ready_at, bumps):
    time = np.linspace(0, 400 * NS, 40001)
    vout = np.full_like(time, 0.700)
    for moment, height in bumps:
        vout += height * np.exp(-(((time - moment) / (3 * NS)) ** 2))
    return time, vout


@pytest.mark.parametrize("order", [((60, 0.030), (120, 0.050)), ((120, 0.050), (60, 0.030))])
def test_ready_peak_counts_the_window_only(order):
    ready_at = 100 * NS
    bumps = [(ready_at + offset * NS, height) for offset, height in order] + [(50 * NS, 0.070)]
    time, vout = bumped(ready_at, bumps)
    assert measure.ready_peak(time, vout, ready_at) == pytest.approx(0.030, abs=1e-4)


def test_ready_peak_below_target_is_negative():
    time, vout = bumped(100 * NS, [])
    vout = vout - 0.040 * (time > 90 * NS)
    assert measure.ready_peak(time, vout, 100 * NS) == pytest.approx(-0.040, abs=1e-6)


def test_ready_peak_fails_on_a_short_run():
    time, vout = bumped(100 * NS, [])
    with pytest.raises(measure.MeasureError, match="before the READY window"):
        measure.ready_peak(time, vout, 350 * NS)


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def test_read_round_trip(tmp_path):
    time = np.linspace(0, 10 * NS, 11)
    data = measure.read_wrdata(write(tmp_path / "a.dat", {"time": time, "v_vout": time * 1e8}))
    assert data["v_vout"][-1] == pytest.approx(1.0)


def test_ngspice_names_are_shortened(tmp_path):
    path = tmp_path / "e.dat"
    path.write_text(" time v(vout) i(vmeas_vin) v(xdut.above_lower)\n 0 0.7 1e-3 1.8\n 1e-9 0.7 2e-3 0\n")
    data = measure.read_wrdata(path)
    assert sorted(data) == ["i_vin", "time", "v_above_lower", "v_vout"]
    assert data["i_vin"][1] == pytest.approx(2e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such"):
        measure.read_wrdata(tmp_path / "absent.dat")


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "b.dat"
    path.write_text("time v_vout\n0 0.7\n1e-9 0.7x\n")
    with pytest.raises(measure.MeasureError, match="unreadable"):
        measure.read_wrdata(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "c.dat"
    path.write_text("time v_vout\n0 0.7\n1e-9\n")
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_wrdata(path)


def test_missing_vector_fails(tmp_path):
    time = np.linspace(0, 10 * NS, 11)
    data = measure.read_wrdata(write(tmp_path / "d.dat", {"time": time, "v_vout": time}))
    with pytest.raises(measure.MeasureError, match="no vector"):
        measure.vector(data, "i_load")


def test_command_line_fails_on_missing_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["steady"]) == 1
    assert "median_error_mv = failed" in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Recovery after a step
# ------------------------------------------------------------------------------
# A 50 mV excursion that decays with 51.26 ns is 10 mV off at 82.5 ns. The
# 20 ns median sits at the middle of its window, so on the 5 ns grid the
# window from 70 ns is still 5% out and the one from 75 ns 5% in.

@pytest.mark.parametrize("sign", [-1, 1])
def test_recovery_of_a_decaying_excursion(sign):
    time = np.linspace(0, 600 * NS, 60001)
    step = 200 * NS
    vout = 0.700 + sign * 0.050 * np.exp(-(time - step) / (51.26 * NS)) * (time >= step)
    assert measure.recovery_time(time, vout, step, 600 * NS) * 1e9 == pytest.approx(75, abs=0.1)


def test_recovery_of_an_undisturbed_output_is_zero():
    time = np.linspace(0, 400 * NS, 40001)
    vout = triangle(time, 0.697, 0.703, 20 * NS)
    assert measure.recovery_time(time, vout, 100 * NS, 400 * NS) == pytest.approx(0, abs=1e-12)


def test_no_recovery_is_not_shown():
    time = np.linspace(0, 400 * NS, 40001)
    vout = np.where(time < 100 * NS, 0.700, 0.680)
    with pytest.raises(measure.NotShown):
        measure.recovery_time(time, vout, 100 * NS, 400 * NS)


# ------------------------------------------------------------------------------
# Clamp charge
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [-1, 1])
def test_charge_of_a_pulse_either_sign(sign):
    time = np.linspace(0, 100 * NS, 10001)
    current = sign * 8e-3 * ((time >= 40 * NS) & (time < 50 * NS))
    assert measure.charge(time, current, 0, 100 * NS) == pytest.approx(80e-12, rel=2e-3)
    assert measure.charge(time, current, 0, 40 * NS) == pytest.approx(0, abs=1e-15)


# ------------------------------------------------------------------------------
# Phase codes from the controller's dump
# ------------------------------------------------------------------------------
# tests/cases/phase_codes.vcd.txt (a dump in VCD format): codes 5 5 6 5 from 100 ns, phase 0 to 6 at
# 150 ns, phase 1 to 7 at 200 ns (spread 2), phase 2 to 4 at 300 ns (spread 3,
# against 7), phase 2 to 5 at 350 ns, phase 1 to 6 at 400 ns.

CASES = Path(__file__).resolve().parent / "cases"


def test_phase_codes_read_from_their_own_scopes():
    codes = measure.read_phase_codes(CASES / "phase_codes.vcd.txt")
    assert list(codes[0][0] * 1e9) == pytest.approx([0, 10, 100, 150])
    assert codes[0][1] == [None, 0, 5, 6]
    assert codes[2][1][-2:] == [4, 5]


@pytest.mark.parametrize("start, stop, spread", [
    (100 * NS, 150 * NS, 1),
    (100 * NS, 200 * NS, 1),
    (100 * NS, 250 * NS, 2),
    (250 * NS, 320 * NS, 3),
    (360 * NS, 390 * NS, 2),
    (410 * NS, 500 * NS, 1),
])
def test_code_spread_over_windows(start, stop, spread):
    codes = measure.read_phase_codes(CASES / "phase_codes.vcd.txt")
    assert measure.code_spread(codes, start, stop) == spread


def test_code_spread_with_unknown_code_fails():
    codes = measure.read_phase_codes(CASES / "phase_codes.vcd.txt")
    with pytest.raises(measure.MeasureError, match="no known code"):
        measure.code_spread(codes, 5 * NS, 50 * NS)


def test_missing_phase_in_dump_fails(tmp_path):
    text = (CASES / "phase_codes.vcd.txt").read_text().replace("$scope begin phase[3] $end", "$scope begin other $end")
    path = tmp_path / "three.vcd"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match="four registers"):
        measure.read_phase_codes(path)


def test_garbled_dump_fails(tmp_path):
    path = tmp_path / "garbled.vcd"
    path.write_text((CASES / "phase_codes.vcd.txt").read_text().replace("$enddefinitions $end", ""))
    with pytest.raises(measure.MeasureError, match="garbled"):
        measure.read_phase_codes(path)


def test_missing_dump_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no controller activity dump"):
        measure.read_phase_codes(tmp_path / "controller.vcd")


# ------------------------------------------------------------------------------
# Windows of a long run
# ------------------------------------------------------------------------------

def test_window_table_follows_a_growing_band():
    time = np.linspace(0, 500 * NS, 50001)
    # band 4 mV until 300 ns, 20 mV after, median 700 mV then 702 mV
    vout = np.where(time < 300 * NS, triangle(time, 0.698, 0.702, 20 * NS),
                    triangle(time, 0.692, 0.712, 20 * NS))
    codes = measure.read_phase_codes(CASES / "phase_codes.vcd.txt")
    rows = measure.window_table({"time": time, "v_vout": vout}, codes, 100 * NS)
    assert [round(start * 1e9) for start, *_ in rows] == [100, 300]
    assert rows[0][2] == pytest.approx(0.98 * 0.004, rel=5e-3)
    assert rows[1][2] == pytest.approx(0.98 * 0.020, rel=5e-3)
    assert rows[1][3] == pytest.approx(0.702, abs=1e-4)
    assert [spread for *_, spread in rows] == [2, 3]


def test_window_table_of_a_short_run_fails():
    time = np.linspace(0, 250 * NS, 25001)
    codes = measure.read_phase_codes(CASES / "phase_codes.vcd.txt")
    with pytest.raises(measure.MeasureError, match="no 200 ns window"):
        measure.window_table({"time": time, "v_vout": np.full_like(time, 0.7)}, codes, 100 * NS)

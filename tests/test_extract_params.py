# ------------------------------------------------------------------------------
# test_extract_params.py  --  known answers of the model parameter extraction
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import extract_params as extract  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NS = 1e-9
VDD = 1.8


def edge(time, moment, rising, width=50e-12):
    """0 to 1 (or 1 to 0) linear edge whose 50% point is at moment."""
    ramp = np.clip((time - moment) / width + 0.5, 0.0, 1.0)
    return ramp if rising else 1.0 - ramp


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")
    return path


# ------------------------------------------------------------------------------
# Synthetic phase run from the two-state cell
# ------------------------------------------------------------------------------

CELL = {"capacitance": 11e-12, "series_ohm": 300.0, "parallel_ohm": 250.0}
INSTANTS = {"series_on": 2.0 * NS, "series_off": 1.2 * NS, "parallel_on": 2.6 * NS, "parallel_off": 1.5 * NS}
CODES = [1] * 4 + [4] * 4 + [15] * 5


def phase_run(codes=CODES, instants=INSTANTS, cell=CELL, latch=1.6 * NS, sag=1e-3, step=5e-12):
    """Clock, words, latch gate and VOUT current of cells that switch exactly as the model's."""
    period, first = 20 * NS, 2 * NS
    rises = first + period * np.arange(len(codes))
    time = np.arange(0.0, rises[-1] + 8 * NS, step)
    clock = np.zeros_like(time)
    gate = np.ones_like(time)
    for rise in rises:
        clock += edge(time, rise, True, 80e-12) * edge(time, rise + period / 2, False, 80e-12)
        gate -= edge(time, rise + latch, True) * edge(time, rise + period / 2 + 3 * NS, False)

    # cycle of each instant, the code it holds and the connection of each cell
    cycle = np.clip(np.searchsorted(rises, time, side="right") - 1, 0, len(codes) - 1)
    since = time - rises[cycle]
    capacitance, series_ohm, parallel_ohm = cell["capacitance"], cell["series_ohm"], cell["parallel_ohm"]
    current = np.zeros_like(time)
    words = {bit: np.zeros_like(time) for bit in range(4)}
    for bit in range(4):
        units = 1 << bit
        enabled = np.array([(code >> bit) & 1 for code in codes], dtype=bool)
        word_cycle = np.clip(np.searchsorted(rises - period / 4, time, side="right") - 1, 0, len(codes) - 1)
        words[bit] = VDD * enabled[word_cycle]
        # every cell is parallel until parallel_off, and a disabled one stays there
        in_series = enabled[cycle] & (since >= instants["series_on"]) \
            & (since < period / 2 + instants["series_off"])
        in_parallel = (since < instants["parallel_off"]) | ~enabled[cycle] \
            | (since >= period / 2 + instants["parallel_on"])
        flying = 0.7
        for index in range(len(time)):
            if in_series[index]:
                current[index] += (VDD - 0.7 - flying) * units / series_ohm
                target, tau = VDD - 0.7, series_ohm * capacitance
            elif in_parallel[index]:
                current[index] += (flying - 0.7) * units / parallel_ohm
                target, tau = 0.7, parallel_ohm * capacitance
            else:
                continue
            flying = target + (flying - target) * math.exp(-step / tau)
    return {"time": time, "v(vin)": np.full_like(time, VDD - sag), "v(phase_clk)": VDD * clock,
            "i(vmeas_vout)": current, "v(xphase.gate)": VDD * gate,
            **{f"v(word{bit})": words[bit] for bit in range(4)}}


@pytest.fixture(scope="module")
def phase_data():
    return phase_run()


def test_rc_packet_tau_and_charge():
    time = np.arange(0, 30 * NS, 2e-12)
    start, stop, tau, peak = 5 * NS, 14 * NS, 3 * NS, 20e-3
    current = np.where((time >= start) & (time < stop), peak * np.exp(-(time - start) / tau), 0.0)
    packet = extract.half_packet(time, current, 4 * NS, 10 * NS, 20 * NS)
    assert packet["tau"] == pytest.approx(tau, rel=0.01)
    assert packet["peak"] == pytest.approx(peak, rel=0.01)
    assert packet["on"] == pytest.approx(start, abs=5e-12)
    assert packet["off"] == pytest.approx(stop, abs=5e-12)
    charge = extract.integral(time, current, packet["on"], 20 * NS)
    assert charge == pytest.approx(peak * tau * (1 - math.exp(-(stop - start) / tau)), rel=0.01)


def test_rc_packet_of_the_wrong_sign_fails():
    time = np.arange(0, 30 * NS, 2e-12)
    current = np.where((time >= 5 * NS) & (time < 14 * NS), -20e-3 * np.exp(-(time - 5 * NS) / (3 * NS)), 0.0)
    with pytest.raises(extract.ExtractError, match="no positive packet"):
        extract.half_packet(time, current, 4 * NS, 10 * NS, 20 * NS)


def test_cell_fit_returns_the_cell_it_came_from():
    charge, series_peak, parallel_peak = extract.cell_steady_state(11e-12, 300.0, 250.0, 9.2e-9, 8.9e-9, VDD)
    fitted = extract.fit_cell(charge, series_peak, parallel_peak, 9.2e-9, 8.9e-9, VDD)
    assert fitted == pytest.approx((11e-12, 300.0, 250.0), rel=1e-6)
    # the series and parallel peaks are not interchangeable
    swapped = extract.fit_cell(charge, parallel_peak, series_peak, 9.2e-9, 8.9e-9, VDD)
    assert swapped[1] < 280.0 and swapped[2] > 270.0


def test_decay_fit_returns_the_cell_it_came_from():
    charge, _, _ = extract.cell_steady_state(11e-12, 300.0, 250.0, 9.2e-9, 8.9e-9, VDD)
    fitted = extract.fit_cell_decay(charge, 3.3e-9, 2.75e-9, 9.2e-9, 8.9e-9, VDD)
    assert fitted == pytest.approx((11e-12, 300.0, 250.0), rel=1e-9)
    with pytest.raises(extract.ExtractError):
        extract.fit_cell_decay(-charge, 3.3e-9, 2.75e-9, 9.2e-9, 8.9e-9, VDD)


def test_phase_run_gives_cell_and_instants(phase_data):
    figures = extract.phase_figures(phase_data, VDD)
    assert figures["unit_cap_pf"] == pytest.approx(11.0, rel=0.01)
    assert figures["series_res_ohm"] == pytest.approx(300.0, rel=0.01)
    assert figures["parallel_res_ohm"] == pytest.approx(250.0, rel=0.01)
    # each instant from its own edge: 2 ns after the rise is 2 ns, not 0 or 4
    assert figures["series_on_ns"] == pytest.approx(2.0, abs=0.01)
    assert figures["series_off_ns"] == pytest.approx(1.2, abs=0.01)
    assert figures["parallel_on_ns"] == pytest.approx(2.6, abs=0.01)
    assert figures["parallel_off_ns"] == pytest.approx(1.5, abs=0.01)
    assert figures["latch_close_ns"] == pytest.approx(1.6, abs=0.01)
    assert figures["series_tau_ns_code4"] == pytest.approx(3.3, rel=0.01)
    assert figures["parallel_tau_ns_code15"] == pytest.approx(2.75, rel=0.01)
    assert figures["vin_sag_mv"] == pytest.approx(1.0, abs=1e-6)
    assert figures["decay_fit_unit_cap_pf"] == pytest.approx(11.0, rel=0.01)
    assert figures["decay_fit_series_res_ohm"] == pytest.approx(300.0, rel=0.01)


def test_phase_run_read_back_from_wrdata(phase_data, tmp_path):
    columns = {"time": phase_data["time"], **{name: value for name, value in phase_data.items() if name != "time"}}
    data = extract.read_wrdata(write(tmp_path / "phase.dat", columns))
    assert extract.phase_figures(data, VDD)["unit_cap_pf"] == pytest.approx(11.0, rel=0.01)


def test_phase_run_charge_per_unit(phase_data):
    figures = extract.phase_figures(phase_data, VDD)
    charge, _, _ = extract.cell_steady_state(11e-12, 300.0, 250.0, 9.2e-9, 8.9e-9, VDD)
    for code in (1, 4, 15):
        assert figures[f"series_charge_pc_code{code}"] == pytest.approx(charge * 1e12, rel=0.01)
        assert figures[f"parallel_charge_pc_code{code}"] == pytest.approx(charge * 1e12, rel=0.01)


def test_phase_run_with_swapped_current_fails(phase_data):
    swapped = dict(phase_data, **{"i(vmeas_vout)": -phase_data["i(vmeas_vout)"]})
    with pytest.raises(extract.ExtractError):
        extract.phase_figures(swapped, VDD)


def test_phase_run_of_one_code_fails():
    with pytest.raises(extract.ExtractError, match="only code"):
        extract.phase_figures(phase_run(codes=[4] * 5), VDD)


def test_phase_run_without_current_column_fails(phase_data):
    data = {name: value for name, value in phase_data.items() if name != "i(vmeas_vout)"}
    with pytest.raises(extract.ExtractError, match="no vector i\\(vmeas_vout\\)"):
        extract.phase_figures(data, VDD)


# ------------------------------------------------------------------------------
# Output capacitance
# ------------------------------------------------------------------------------

def write_ac(folder, load_pf, phase_pf, sign=1.0):
    for level, name in extract.AC_LEVELS:
        scale = -sign * 2 * math.pi * 1e6 * 1e-12
        write_complex(folder / name, {"i(vload)": 1j * scale * load_pf(level), "i(vphase)": 1j * scale * phase_pf(level)})


def write_complex(path, columns):
    header = ["frequency"] + [name for name in columns for _ in range(2)]
    row = [1e6] + [part for value in columns.values() for part in (1e-9, value.imag)]
    path.write_text(" ".join(header) + "\n" + " ".join(f"{x:.12e}" for x in row) + "\n")


def test_cout_total_and_slope(tmp_path):
    write_ac(tmp_path, lambda v: 200 + 100 * (v - 0.7), lambda v: 700 + 300 * (v - 0.7))
    figures = extract.cout_figures(tmp_path, 11e-12)
    assert figures["cout_pf"] == pytest.approx(200 + 4 * (700 - 15 * 11) + 2, rel=1e-6)
    assert figures["cout_slope_pf_per_v"] == pytest.approx(100 + 4 * 300, rel=1e-6)


def test_cout_with_swapped_current_fails(tmp_path):
    write_ac(tmp_path, lambda v: 200.0, lambda v: 700.0, sign=-1.0)
    with pytest.raises(extract.ExtractError, match="negative capacitance"):
        extract.cout_figures(tmp_path, 11e-12)


def test_cout_case_file_reads_complex_columns():
    data = extract.read_wrdata(CASES / "extract_cout_070.dat")
    assert extract.capacitance(data, "i(vload)") == pytest.approx(200e-12, rel=1e-6)
    assert extract.capacitance(data, "i(vphase)") == pytest.approx(700e-12, rel=1e-6)


def test_cout_missing_level_fails(tmp_path):
    write_ac(tmp_path, lambda v: 200.0, lambda v: 700.0)
    (tmp_path / "cout_072.dat").unlink()
    with pytest.raises(extract.ExtractError, match="no such data file"):
        extract.cout_figures(tmp_path, 11e-12)


# ------------------------------------------------------------------------------
# Comparators
# ------------------------------------------------------------------------------

def clock_ctrl(time, first_fall=1.3 * NS):
    """200 MHz controller clock, high at the start, falling at first_fall + 5 ns k."""
    falls = first_fall + 5 * NS * np.arange(int(time[-1] / (5 * NS)) + 1)
    level = np.ones_like(time)
    for fall in falls:
        level -= edge(time, fall, True) * edge(time, fall + 2.5 * NS, False)
    return VDD * level, falls


def test_trip_points_and_trim_step():
    time = np.arange(0, 424 * NS, 10e-12)
    clock, falls = clock_ctrl(time)
    sweep = 0.695 + np.clip((time - 20 * NS) / (400 * NS), 0, 1) * 8e-3
    data = {"time": time, "v(clk_ctrl)": clock, "v(inp16)": sweep}
    for code, trip in ((15, 0.2e-3), (16, -1.0e-3), (17, -2.2e-3)):
        data[f"v(ref{code})"] = np.full_like(time, 0.7)
        decided = np.interp(falls, time, sweep) - 0.7 > trip
        output = np.zeros_like(time)
        for fall, high in zip(falls, decided):
            output = np.where(time >= fall + 1.5 * NS, VDD * high, output)
        data[f"v(out{code})"] = output
    figures = extract.trip_figures(data, VDD)
    assert figures["trip16_mv"] == pytest.approx(-1.0, abs=0.06)
    assert figures["trim_step_mv"] == pytest.approx(1.2, abs=0.06)


def test_trip_point_needs_one_change():
    inputs = np.arange(10) * 0.1e-3
    assert extract.trip_point(inputs, [0, 0, 0, 1, 1, 1, 1, 1, 1, 1]) == pytest.approx(0.25e-3)
    with pytest.raises(extract.ExtractError, match="change 3 times"):
        extract.trip_point(inputs, [0, 0, 1, 0, 1, 1, 1, 1, 1, 1])
    with pytest.raises(extract.ExtractError, match="no trip point found"):
        extract.trip_point(inputs, [0] * 10)
    with pytest.raises(extract.ExtractError):
        extract.trip_point(inputs, [1, 1, 1, 0, 0, 0, 0, 0, 0, 0])


def test_sampling_instant_in_any_order():
    offsets = np.arange(-0.1, 1.2, 0.03) * NS
    outcomes = offsets < 0.5 * NS
    instant = extract.sampling_instant(offsets, outcomes)
    assert instant == pytest.approx(0.5 * NS, abs=0.016 * NS)
    assert extract.sampling_instant(offsets[::-1], outcomes[::-1]) == instant
    with pytest.raises(extract.ExtractError, match="expected 1s then 0s"):
        extract.sampling_instant(offsets, ~outcomes)
    with pytest.raises(extract.ExtractError, match="no sampling instant found"):
        extract.sampling_instant(offsets, np.ones_like(outcomes))


def sample_run(instant):
    time = np.arange(0, 282 * NS, 5e-12)
    clock, falls = clock_ctrl(time)
    steps = 11.15 * NS + 5.03 * NS * np.arange(52)
    step = np.full_like(time, -0.01)
    outputs = {name: np.zeros_like(time) for name in extract.COMPARATORS}
    for moment in steps:
        fall = falls[np.argmin(np.abs(falls - moment))]
        step = np.where((time >= moment) & (time < moment + 2.5 * NS), 0.01, step)
        for name in outputs:
            outputs[name] = np.where(time >= fall + 1.5 * NS, VDD * (moment - fall < instant), outputs[name])
    return {"time": time, "v(clk_ctrl)": clock, "v(step)": step, **{f"v({name})": value for name, value in outputs.items()}}


def test_sample_run_finds_the_instant():
    figures = extract.sample_figures(sample_run(0.52 * NS), VDD)
    assert figures["sample_ns"] == pytest.approx(0.52, abs=0.016)


def decide_run(delays):
    """Outputs that turn at the given (rise, fall) delays after every other falling edge."""
    time = np.arange(0, 82 * NS, 5e-12)
    clock, falls = clock_ctrl(time)
    data = {"time": time, "v(clk_ctrl)": clock}
    for name, (rise, fall) in delays.items():
        level = np.zeros_like(time)
        for index, moment in enumerate(falls[1:]):
            if index % 4 == 0:
                level = np.maximum(level, edge(time, moment + rise, True) * edge(time, falls[index + 3] + fall, False))
        data[f"v({name})"] = VDD * level
    return data


@pytest.mark.parametrize("rise, fall", [(1.0, 1.4), (1.4, 1.0)])
def test_decide_takes_the_slower_edge(rise, fall):
    delays = {"above_target": (rise * NS, fall * NS), "above_lower": (0.9 * NS, 0.9 * NS),
              "above_upper": (0.8 * NS, 0.8 * NS)}
    figures = extract.decide_figures(decide_run(delays), VDD, 0.5 * NS)
    assert figures["decide_ns"] == pytest.approx(1.4 - 0.5, abs=0.005)


@pytest.mark.parametrize("slow", ["above_lower", "above_upper"])
def test_decide_takes_the_slowest_comparator(slow):
    delays = {name: (1.0 * NS, 1.1 * NS) for name in extract.COMPARATORS}
    delays[slow] = (1.3 * NS, 1.2 * NS)
    figures = extract.decide_figures(decide_run(delays), VDD, 0.5 * NS)
    assert figures["decide_ns"] == pytest.approx(0.8, abs=0.005)


def test_slowest_in_both_orders():
    assert extract.slowest({"rise": [1.0, 1.1], "fall": [1.3]}) == (1.3, "fall")
    assert extract.slowest({"rise": [1.3], "fall": [1.0, 1.1]}) == (1.3, "rise")


# ------------------------------------------------------------------------------
# Clamp
# ------------------------------------------------------------------------------

def clamp_run(source_delay, sink_delay, source_ma=7.8, sink_ma=7.6):
    time = np.arange(0, 495 * NS, 10e-12)

    def pwl(points):
        return np.interp(time, [p * NS for p in points[::2]], [VDD * v for v in points[1::2]])

    lower = pwl([0, 1, 5, 1, 5.1, 0, 205, 0, 205.1, 1, 217, 1, 217.1, 0, 245, 0, 245.1, 1])
    allow_source = pwl([0, 1, 215, 1, 215.1, 0, 220, 0, 220.1, 1, 240, 1, 240.1, 0, 247, 0, 247.1, 1])
    upper = pwl([0, 0, 250, 0, 250.1, 1, 450, 1, 450.1, 0, 462, 0, 462.1, 1, 490, 1, 490.1, 0])
    allow_sink = pwl([0, 1, 460, 1, 460.1, 0, 465, 0, 465.1, 1, 485, 1, 485.1, 0])

    def later(signal, delay):
        return np.interp(time - delay, time, signal) > VDD / 2

    source = later(allow_source, source_delay) & ~later(lower, source_delay)
    sink = later(allow_sink, sink_delay) & later(upper, sink_delay)
    current = (-source_ma * source + sink_ma * sink) * 1e-3
    return {"time": time, "i(vmeas_out)": current, "v(allow_source)": allow_source, "v(allow_sink)": allow_sink,
            "v(above_lower)": lower, "v(above_upper)": upper}


@pytest.mark.parametrize("source_delay, sink_delay", [(0.3, 0.5), (0.5, 0.3)])
def test_clamp_currents_and_slowest_delay(source_delay, sink_delay):
    figures = extract.clamp_figures(clamp_run(source_delay * NS, sink_delay * NS), VDD)
    assert figures["clamp_source_ma"] == pytest.approx(7.8, rel=1e-3)
    assert figures["clamp_sink_ma"] == pytest.approx(7.6, rel=1e-3)
    assert figures["clamp_delay_ns"] == pytest.approx(0.5, abs=0.02)
    assert figures["clamp_source_first_cycle_pc"] == pytest.approx(7.8 * (5 - source_delay), rel=0.01)


def test_clamp_with_swapped_current_fails():
    data = clamp_run(0.3 * NS, 0.3 * NS)
    data["i(vmeas_out)"] = -data["i(vmeas_out)"]
    with pytest.raises(extract.ExtractError):
        extract.clamp_figures(data, VDD)


# ------------------------------------------------------------------------------
# Files, run cost and the parameter file
# ------------------------------------------------------------------------------

def test_garbled_data_fails():
    with pytest.raises(extract.ExtractError, match="unreadable number"):
        extract.read_wrdata(CASES / "extract_garbled.dat")


def test_missing_data_fails(tmp_path):
    with pytest.raises(extract.ExtractError, match="no such data file"):
        extract.read_wrdata(tmp_path / "phase.dat")


def test_nan_in_data_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(a)\n0 1\n1e-9 nan\n")
    with pytest.raises(extract.ExtractError, match="not a finite number"):
        extract.read_wrdata(path)


def test_analysis_time_is_the_last_count(tmp_path):
    assert extract.analysis_seconds(CASES / "extract_rusage.txt") == pytest.approx(19.4103)
    (tmp_path / "a.log").write_text((CASES / "extract_rusage.txt").read_text())
    (tmp_path / "b.log").write_text("Total analysis time (seconds) = 2.5\n")
    assert extract.block_cpu(tmp_path) == pytest.approx(21.9103)
    (tmp_path / "c.log").write_text("Total elapsed time (seconds) = 1.0\n")
    with pytest.raises(extract.ExtractError, match="no 'Total analysis time'"):
        extract.block_cpu(tmp_path)


GOOD = {"corner": "tt", "vin_v": 1.8, "unit_cap_pf": 12.0, "series_res_ohm": 300.0, "parallel_res_ohm": 260.0,
        "series_on_ns": 3.3, "series_off_ns": 2.3, "parallel_on_ns": 3.2, "parallel_off_ns": 2.4,
        "latch_close_ns": 1.6, "cout_pf": 2220.0, "cout_slope_pf_per_v": 1240.0, "sample_ns": 0.53,
        "decide_ns": 0.87, "trim_step_mv": 1.2, "clamp_source_ma": 7.8, "clamp_sink_ma": 7.6,
        "clamp_delay_ns": 0.35}


def test_parameter_file_names_and_first_line(tmp_path):
    path = tmp_path / "model_params.txt"
    extract.write_params(path, GOOD, 4.3)
    lines = path.read_text().splitlines()
    assert lines[0] == "# generated by model/extract_params.py from block runs at tt"
    values = {name.strip(): value for name, value in (line.split(" = ") for line in lines if line[0] != "#")}
    assert list(values) == list(GOOD)
    assert float(values["unit_cap_pf"]) == 12.0
    assert values["corner"] == "tt"


@pytest.mark.parametrize("name, value", [("unit_cap_pf", 25.0), ("unit_cap_pf", 4.0), ("trim_step_mv", -1.2),
                                         ("cout_pf", float("nan")), ("decide_ns", -0.2)])
def test_parameter_out_of_range_fails(tmp_path, name, value):
    with pytest.raises(extract.ExtractError):
        extract.write_params(tmp_path / "model_params.txt", dict(GOOD, **{name: value}), 4.3)
    assert not (tmp_path / "model_params.txt").exists()


def test_parameter_missing_fails(tmp_path):
    incomplete = {name: value for name, value in GOOD.items() if name != "sample_ns"}
    with pytest.raises(extract.ExtractError, match="no value for sample_ns"):
        extract.write_params(tmp_path / "model_params.txt", incomplete, 4.3)


def test_command_fails_on_an_empty_folder(tmp_path, capsys):
    status = extract.main(["params", str(tmp_path), "--corner", "tt", "--vdd", "1.8",
                           "--out", str(tmp_path / "model_params.txt")])
    assert status == 1
    assert "no such data file" in capsys.readouterr().err
    assert not (tmp_path / "model_params.txt").exists()


def test_command_rejects_an_unknown_corner(tmp_path, capsys):
    status = extract.main(["params", str(tmp_path), "--corner", "nokit", "--vdd", "1.8",
                           "--out", str(tmp_path / "model_params.txt")])
    assert status == 1
    assert "corner nokit" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Instants
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("series_on, sample, expected", [(3.3, 0.5, 0.3), (2.7, 0.5, -0.3), (4.4, 0.7, 1.2)])
def test_series_after_sample(series_on, sample, expected):
    assert extract.series_after_sample(series_on, sample) == pytest.approx(expected)

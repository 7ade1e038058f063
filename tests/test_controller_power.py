# ------------------------------------------------------------------------------
# test_controller_power.py  --  known answers of the controller power script
# ------------------------------------------------------------------------------
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "controller_power.py"

spec = importlib.util.spec_from_file_location("controller_power", SCRIPT)
controller_power = importlib.util.module_from_spec(spec)
spec.loader.exec_module(controller_power)

# ------------------------------------------------------------------------------
# Fixtures
# ------------------------------------------------------------------------------
CHAIN = """\
module toggle_chain (clk, a, y);
  input clk;
  input a;
  output y;
  wire n1;
  wire n2;
  sky130_fd_sc_hd__buf_1 b1 (.A(a), .X(n1));
  sky130_fd_sc_hd__buf_1 b2 (.A(n1), .X(n2));
  sky130_fd_sc_hd__buf_1 b3 (.A(n2), .X(y));
endmodule
"""


def write_vcd(path, half_periods, stop_ns=1000, value_a=None):
    """Clock at 200 MHz and input a toggling every half_periods[i] ns over
    consecutive equal spans of the run (ps time stamps)."""
    events = []
    for time in range(0, stop_ns * 1000 + 1, 2500):
        events.append((time, "!", "1" if (time // 2500) % 2 else "0"))
    span = stop_ns * 1000 // len(half_periods)
    for index, half in enumerate(half_periods):
        step = int(half * 1000)
        level = 0
        for time in range(index * span, (index + 1) * span, step):
            events.append((time, '"', value_a or str(level)))
            level ^= 1
    events.sort()

    lines = ["$timescale 1ps $end", "$scope module bench $end",
             "$scope module chain $end", "$var wire 1 ! clk $end",
             '$var wire 1 " a $end', "$upscope $end", "$upscope $end",
             "$enddefinitions $end"]
    last = None
    for time, code, value in events:
        if time != last:
            lines.append(f"#{time}")
            last = time
        lines.append(f"{value}{code}")
    lines.append(f"#{stop_ns * 1000}")
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def chain(tmp_path):
    netlist = tmp_path / "chain.v"
    netlist.write_text(CHAIN)
    return netlist


def power(vcd, netlist, start=100.0, stop=900.0, corner="tt"):
    milliwatts, _ = controller_power.controller_power(vcd, start, stop, corner, netlist)
    return milliwatts


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_power_doubles_with_activity(tmp_path, chain):
    slow = power(write_vcd(tmp_path / "slow.vcd", [10.0]), chain)
    fast = power(write_vcd(tmp_path / "fast.vcd", [5.0]), chain)
    assert slow > 0.0
    assert fast / slow == pytest.approx(2.0, rel=0.03)


def test_output_load_sets_the_scale(tmp_path, chain):
    # 200 M transitions a second into the output load alone
    load_mw = 0.5 * controller_power.LOAD_PF * 1e-12 * 1.8 ** 2 * 2e8 * 1e3
    fast = power(write_vcd(tmp_path / "fast.vcd", [5.0]), chain)
    assert 1.3 * load_mw < fast < 3.0 * load_mw


def test_quiet_input_draws_leakage_only(tmp_path, chain):
    active = power(write_vcd(tmp_path / "active.vcd", [5.0]), chain)
    quiet = power(write_vcd(tmp_path / "quiet.vcd", [5.0], value_a="0"), chain)
    assert quiet < 0.01 * active


def test_window_selects_its_own_activity(tmp_path, chain):
    vcd = write_vcd(tmp_path / "steps.vcd", [10.0, 5.0])
    first = power(vcd, chain, start=100.0, stop=450.0)
    second = power(vcd, chain, start=550.0, stop=900.0)
    assert second / first == pytest.approx(2.0, rel=0.03)


def test_uniform_activity_does_not_depend_on_window(tmp_path, chain):
    vcd = write_vcd(tmp_path / "uniform.vcd", [5.0])
    assert power(vcd, chain, 100.0, 500.0) == pytest.approx(power(vcd, chain, 400.0, 900.0),
                                                            rel=0.01)


def test_command_prints_figure(tmp_path, chain):
    vcd = write_vcd(tmp_path / "fast.vcd", [5.0])
    result = subprocess.run([sys.executable, str(SCRIPT), str(vcd), "--start", "100",
                             "--stop", "900", "--corner", "tt", "--netlist", str(chain)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.startswith("controller_mw = ")
    assert float(result.stdout.split("=")[1]) == pytest.approx(power(vcd, chain), rel=1e-3)


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------
def test_missing_vcd_fails(tmp_path, chain):
    with pytest.raises(controller_power.PowerError, match="cannot read VCD"):
        power(tmp_path / "absent.vcd", chain)


def test_garbled_vcd_fails(tmp_path, chain):
    vcd = write_vcd(tmp_path / "cut.vcd", [5.0])
    vcd.write_text(vcd.read_text().replace("$enddefinitions $end", ""))
    with pytest.raises(controller_power.PowerError, match="garbled"):
        power(vcd, chain)

    vcd.write_text("$timescale 1ps $end\n$enddefinitions $end\n#0\n?! junk\n")
    with pytest.raises(controller_power.PowerError, match="garbled"):
        power(vcd, chain)


def test_vcd_without_the_inputs_fails(tmp_path, chain):
    vcd = write_vcd(tmp_path / "renamed.vcd", [5.0])
    vcd.write_text(vcd.read_text().replace(" a $end", " b $end"))
    with pytest.raises(controller_power.PowerError, match="no scope"):
        power(vcd, chain)


def test_unknown_inputs_fail(tmp_path, chain):
    vcd = write_vcd(tmp_path / "unknown.vcd", [5.0], value_a="x")
    with pytest.raises(controller_power.PowerError, match="unknown"):
        power(vcd, chain)


def test_window_past_the_end_fails(tmp_path, chain):
    vcd = write_vcd(tmp_path / "short.vcd", [5.0])
    with pytest.raises(controller_power.PowerError, match="ends at"):
        power(vcd, chain, 100.0, 2000.0)
    with pytest.raises(controller_power.PowerError, match="bad window"):
        power(vcd, chain, 900.0, 100.0)


def test_unknown_corner_fails(tmp_path, chain):
    vcd = write_vcd(tmp_path / "fast.vcd", [5.0])
    with pytest.raises(controller_power.PowerError, match="unknown corner"):
        power(vcd, chain, corner="nokit")


def test_command_reports_errors(tmp_path, chain):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.vcd"),
                             "--start", "0", "--stop", "10", "--corner", "tt",
                             "--netlist", str(chain)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read VCD" in result.stderr
    assert "controller_mw" not in result.stdout


# ------------------------------------------------------------------------------
# Parasitics
# ------------------------------------------------------------------------------
def test_missing_parasitics_fail(tmp_path, chain):
    vcd = write_vcd(tmp_path / "fast.vcd", [5.0])
    with pytest.raises(controller_power.PowerError, match="parasitics"):
        controller_power.controller_power(vcd, 100.0, 900.0, "tt", chain,
                                          spef=tmp_path / "none.spef")


SPEF = """*SPEF "IEEE 1481-1998"
*DESIGN "toggle_chain"
*DATE ""
*VENDOR ""
*PROGRAM ""
*VERSION ""
*DESIGN_FLOW ""
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n1 0.1
*CONN
*I b1:X O
*I b2:A I
*CAP
1 b1:X 0.1
*END
"""


def test_wire_capacitance_adds_its_switching(tmp_path, chain):
    vcd = write_vcd(tmp_path / "fast.vcd", [5.0])
    spef = tmp_path / "chain.spef"
    spef.write_text(SPEF)
    bare = power(vcd, chain)
    wired, _ = controller_power.controller_power(vcd, 100.0, 900.0, "tt", chain, spef=spef)
    # 0.1 pF more on one net that makes 200 M transitions a second
    wire_mw = 0.5 * 0.1e-12 * 1.8 ** 2 * 2e8 * 1e3
    assert wired - bare == pytest.approx(wire_mw, rel=0.3)


def test_unread_parasitics_fail(tmp_path, chain):
    vcd = write_vcd(tmp_path / "fast.vcd", [5.0])
    spef = tmp_path / "chain.spef"
    spef.write_text(SPEF.replace("*D_NET n1", "*D_NET n9"))
    with pytest.raises(controller_power.PowerError, match="parasitics"):
        controller_power.controller_power(vcd, 100.0, 900.0, "tt", chain, spef=spef)

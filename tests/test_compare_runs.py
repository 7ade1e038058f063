# ------------------------------------------------------------------------------
# test_compare_runs.py  --  figures of signoff sim logs side by side
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import compare_runs  # noqa: E402

RTL = """row ripple_10ma, met: 12.0 mV
regulate slow: ripple_10ma_mv=12.0, efficiency_10ma_pct=57.7, undershoot_mv=38.7, recovery_ns=none
regulate tt: ripple_10ma_mv=99, efficiency_10ma_pct=1, undershoot_mv=1
cpu_s = 150.5
"""
ROUTED = """regulate slow: ripple_10ma_mv=13.5, efficiency_10ma_pct=55.2, undershoot_mv=38.7, recovery_ns=12
cpu_s = 160.0
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_known_figures(tmp_path):
    figures = compare_runs.read_figures(write(tmp_path, "rtl.log", RTL), "regulate", "slow")
    assert figures == {"ripple_10ma_mv": 12.0, "efficiency_10ma_pct": 57.7,
                       "undershoot_mv": 38.7, "recovery_ns": None, "cpu_s": 150.5}


def test_difference_is_last_minus_first(tmp_path):
    runs = [("rtl", write(tmp_path, "a.log", RTL)), ("routed", write(tmp_path, "b.log", ROUTED))]
    lines = compare_runs.table(runs, "regulate", "slow").splitlines()
    ripple = next(line for line in lines if line.startswith("ripple_10ma_mv")).split()
    assert ripple[1:] == ["12", "13.5", "1.5"]
    recovery = next(line for line in lines if line.startswith("recovery_ns")).split()
    assert recovery[1:] == ["none", "12"]
    efficiency = next(line for line in lines if line.startswith("efficiency_10ma_pct")).split()
    assert float(efficiency[3]) == pytest.approx(-2.5)
    reverse = compare_runs.table(runs[::-1], "regulate", "slow").splitlines()
    ripple = next(line for line in reverse if line.startswith("ripple_10ma_mv")).split()
    assert ripple[1:] == ["13.5", "12", "-1.5"]


def test_other_corner_is_not_read(tmp_path):
    with pytest.raises(compare_runs.CompareError):
        compare_runs.read_figures(write(tmp_path, "b.log", ROUTED), "regulate", "tt")


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, "c.log", "regulate slow: ripple_10ma_mv=12.0, efficiency_10ma_pct=n/a\n")
    with pytest.raises(compare_runs.CompareError, match="efficiency_10ma_pct"):
        compare_runs.read_figures(path, "regulate", "slow")


def test_missing_figure_fails(tmp_path):
    runs = [("rtl", write(tmp_path, "a.log", RTL)),
            ("routed", write(tmp_path, "b.log", "regulate slow: ripple_10ma_mv=13.5\n"))]
    with pytest.raises(compare_runs.CompareError, match="lacks"):
        compare_runs.table(runs, "regulate", "slow")


def test_missing_log_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "compare_runs.py"), "regulate", "slow",
                           f"rtl={tmp_path / 'none.log'}"], capture_output=True, text=True)
    assert done.returncode == 1
    assert "no such log" in done.stderr

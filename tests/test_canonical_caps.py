# ------------------------------------------------------------------------------
# test_canonical_caps.py  --  known answers of the capacitor rewrite
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "canonical_caps.py"
sys.path.insert(0, str(SCRIPT.parent))
import canonical_caps  # noqa: E402

# ------------------------------------------------------------------------------
# Fixtures
# ------------------------------------------------------------------------------
HEAD = """\
* NGSPICE file created from cell.ext - technology: sky130A

.subckt cell vin vss out
X0 out vin vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
"""

FIRST = HEAD + """\
C0 out vin 50.51253f
C1 vss n_2# 0.00176f $ **FLOATING
C2 n_1# vss 1.2p
C3 vin out 0
.ends
"""

SECOND = HEAD + """\
C0 vss n_1# 1.2p
C1 vin out 0
C2 n_2# vss 0.00176f $ **FLOATING
C3 vin out 50.51249f
.ends
"""

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_two_orders_give_one_file():
    assert canonical_caps.canonical(FIRST) == canonical_caps.canonical(SECOND)


def test_order_values_and_comments():
    lines = canonical_caps.canonical(FIRST).splitlines()
    capacitors = [line for line in lines if line.startswith("C")]
    assert capacitors == ["C0 n_1# vss 1.200e-12",
                          "C1 n_2# vss 1.760e-18 $ **FLOATING",
                          "C2 out vin 0.000e+00",
                          "C3 out vin 5.051e-14"]
    assert lines[:4] == HEAD.splitlines()
    assert lines[-1] == ".ends"


def test_scale_suffixes():
    assert canonical_caps.farads("3.3f") == pytest.approx(3.3e-15)
    assert canonical_caps.farads("3.3p") == pytest.approx(3.3e-12)
    assert canonical_caps.farads("2a") == pytest.approx(2e-18)
    assert canonical_caps.farads("0") == 0


def test_rounding_catches_a_factor_of_two():
    doubled = FIRST.replace("50.51253f", "101.02506f")
    assert canonical_caps.canonical(doubled) != canonical_caps.canonical(FIRST)

# ------------------------------------------------------------------------------
# Garbled and missing input
# ------------------------------------------------------------------------------

def test_unreadable_value_fails():
    with pytest.raises(canonical_caps.NetlistError):
        canonical_caps.canonical(FIRST.replace("1.2p", "1.2q"))


def test_short_line_fails():
    with pytest.raises(canonical_caps.NetlistError):
        canonical_caps.canonical(FIRST.replace("C3 vin out 0", "C3 vin out"))


def test_missing_ends_fails():
    with pytest.raises(canonical_caps.NetlistError):
        canonical_caps.canonical(FIRST.replace(".ends\n", ""))


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "error: canonical_caps" in result.stderr


def test_rewrites_in_place(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(SECOND)
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert result.returncode == 0
    assert path.read_text() == canonical_caps.canonical(FIRST)

# ------------------------------------------------------------------------------
# test_routed_deck.py  --  routed output delays on a copy of the regulator
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import routed_deck  # noqa: E402

PORTS = ([f"phase_clk[{i}]" for i in range(4)] + [f"word[{i}]" for i in range(16)]
         + [f"trim_{name}[{i}]" for name in ("target", "lower", "upper") for i in range(5)]
         + ["cal", "ready", "clamp_source_en", "clamp_sink_en"])


def delays():
    return {port: 1.0 + 0.01 * index for index, port in enumerate(PORTS)}


def delay_of(text, name):
    match = re.search(rf"^\.model delay_{name} d_buffer \(rise_delay=(\S+) fall_delay=(\S+) ", text, re.M)
    assert match, name
    assert match.group(1) == match.group(2)
    return float(match.group(1))


@pytest.fixture
def netlist():
    return (ROOT / "ip" / "dcm_regulator.spice").read_text()


def test_each_node_gets_its_own_port(netlist):
    text = routed_deck.rewrite(netlist, delays())
    assert delay_of(text, "phase_clk3") == pytest.approx(1.03e-9)
    assert delay_of(text, "phase_clk0") == pytest.approx(1.00e-9)
    assert delay_of(text, "word15") == pytest.approx(1.19e-9)
    assert delay_of(text, "trim_lower2") == pytest.approx(1.27e-9)
    assert delay_of(text, "sink_en") == pytest.approx(1.38e-9)
    assert "adelay_word0 word0_r word0_d delay_word0" in text


def test_controller_drives_the_delays(netlist):
    text = routed_deck.rewrite(netlist, delays())
    block = text[text.index("acontrol"):text.index("null controller")]
    assert "word7_r" in block and "word7_d" not in block
    assert "clk_d en_d target_d lower_d upper_d" in block
    assert text.rstrip().endswith(".ends dcm_regulator")


def test_missing_port_fails(netlist):
    partial = delays()
    del partial["word[9]"]
    with pytest.raises(routed_deck.DeckError, match=r"word\[9\]"):
        routed_deck.rewrite(netlist, partial)


def test_wrong_output_count_fails(netlist):
    with pytest.raises(routed_deck.DeckError, match="outputs"):
        routed_deck.rewrite(netlist.replace(" cal_d ready_d", " ready_d"), delays())


def test_garbled_delay_file_fails(tmp_path):
    path = tmp_path / "slow.delays"
    path.write_text("word[0]  1.25\nword[1]  fast\n")
    with pytest.raises(routed_deck.DeckError, match=":2:"):
        routed_deck.read_delays(path)


def test_negative_delay_fails(tmp_path):
    path = tmp_path / "slow.delays"
    path.write_text("word[0]  -0.1\n")
    with pytest.raises(routed_deck.DeckError, match="positive"):
        routed_deck.read_delays(path)


def test_missing_delay_file_fails(tmp_path, netlist):
    copy = tmp_path / "dcm_regulator.spice"
    copy.write_text(netlist)
    assert routed_deck.main([str(copy), str(tmp_path / "none.delays")]) == 1
    assert copy.read_text() == netlist

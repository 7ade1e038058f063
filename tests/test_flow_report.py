# ------------------------------------------------------------------------------
# test_flow_report.py  --  figures of flow/run.sh report
# ------------------------------------------------------------------------------
"""flow/run.sh report against a stand-in openroad that prints fixed reports."""

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BASE = "sky130hd/dcm_controller/base"

# one block for each violation, as the detailed router writes them
DRC_BLOCK = """violation type: Short
    srcs: net1 net2
    bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4) on Layer met1
"""


def stand_in_klayout(folder, items, whole=True):
    """A klayout on PATH that writes a report with the given number of items."""
    body = "<item><category>'m1.1'</category></item>" * items
    ending = "</report-database>" if whole else ""
    script = folder / "klayout"
    script.write_text("#!/usr/bin/env bash\n"
                      'for arg in "$@"; do case "$arg" in report=*) report=${arg#report=};; esac; done\n'
                      f'echo "<report-database><items>{body}</items>{ending}" > "$report"\n')
    script.chmod(0o755)


def stand_in(folder, slow, fast):
    """An openroad on PATH that prints the given lines at each corner."""
    script = folder / "openroad"
    script.write_text("#!/usr/bin/env bash\n"
                      'if [ "$CORNER" = slow ]; then\n'
                      + "".join(f"echo '{line}'\n" for line in slow)
                      + "else\n"
                      + "".join(f"echo '{line}'\n" for line in fast)
                      + "fi\n")
    script.chmod(0o755)


@pytest.fixture
def work(tmp_path):
    results = tmp_path / "work" / "results" / BASE
    reports = tmp_path / "work" / "reports" / BASE
    results.mkdir(parents=True)
    reports.mkdir(parents=True)
    (results / "6_final.odb").write_text("")
    (results / "6_final.gds").write_text("")
    (reports / "5_route_drc.rpt").write_text(DRC_BLOCK * 2)
    stand_in_klayout(tmp_path, 3)
    return tmp_path


def report(work):
    environment = dict(os.environ, FLOW_WORK=str(work / "work"),
                       PATH=f"{work}:{os.environ['PATH']}")
    done = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), "report"],
                          capture_output=True, text=True, env=environment)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = value
    return done.returncode, figures, done.stderr


SLOW = ["setup_slack_slow_ns = 0.170", "hold_slack_slow_ns = 0.418",
        "antenna_violations = 1", "unrouted_nets = 4"]
FAST = ["setup_slack_fast_ns = 1.042", "hold_slack_fast_ns = -0.020"]


def test_known_reports(work):
    stand_in(work, SLOW, FAST)
    status, figures, _ = report(work)
    assert status == 0
    assert figures["setup_slack_slow_ns"] == "0.170"
    assert figures["hold_slack_fast_ns"] == "-0.020"
    assert figures["drc_violations"] == "2"
    assert figures["klayout_drc_violations"] == "3"
    assert figures["antenna_violations"] == "1"
    assert figures["unrouted_nets"] == "4"
    assert figures["violations"] == "10"


def test_corners_not_swapped(work):
    stand_in(work, SLOW, ["setup_slack_fast_ns = 2.5", "hold_slack_fast_ns = 0.3"])
    _, figures, _ = report(work)
    assert figures["setup_slack_slow_ns"] == "0.170"
    assert figures["setup_slack_fast_ns"] == "2.5"


def test_garbled_slack_fails(work):
    stand_in(work, ["setup_slack_slow_ns = NaN"] + SLOW[1:], FAST)
    status, _, error = report(work)
    assert status == 2
    assert "setup_slack" in error


def test_missing_antenna_count_fails(work):
    stand_in(work, SLOW[:2] + SLOW[3:], FAST)
    status, _, error = report(work)
    assert status == 2
    assert "antenna" in error


def test_tool_error_fails(work):
    stand_in(work, SLOW + ["[ERROR STA-0001] cannot read"], FAST)
    status, _, _ = report(work)
    assert status == 2


def test_missing_drc_report_fails(work):
    (work / "work" / "reports" / BASE / "5_route_drc.rpt").unlink()
    stand_in(work, SLOW, FAST)
    status, _, error = report(work)
    assert status == 2
    assert "DRC report" in error


def test_missing_layout_fails(work):
    (work / "work" / "results" / BASE / "6_final.odb").unlink()
    stand_in(work, SLOW, FAST)
    status, _, _ = report(work)
    assert status == 2


def test_cut_klayout_report_fails(work):
    stand_in(work, SLOW, FAST)
    stand_in_klayout(work, 0, whole=False)
    status, _, error = report(work)
    assert status == 2
    assert "KLayout" in error

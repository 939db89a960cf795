"""The seq_flow command bench on a stand-in flow that writes reports in the stock flow's form: it prints
the worse corner's slacks over all paths, and refuses a failed flow, a missing or unreadable report and a
missing corner (never a zero)."""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "ihp-sg13g2/seq/base"
SLACKS = {("slow", "setup"): 4998.5503, ("fast", "setup"): 4999.3052,
          ("slow", "hold"): 0.3511, ("fast", "hold"): 0.1168}
PORT_SETUP = {"slow": 14.0866, "fast": 14.6335}


def path(corner, side, start, end, slack):
    return (f"Startpoint: {start} (rising edge-triggered flip-flop clocked by clk)\n"
            f"Endpoint: {end} (rising edge-triggered flip-flop clocked by clk)\n"
            f"Path Group: clk\nPath Type: {side}\nCorner: {corner}\n\n"
            "    Delay      Time   Description\n"
            "-------------------------------------------------------------\n"
            f"          {slack:.4f}   slack (MET)\n\n")


def corners_report():
    text = "Worst slack of each corner (ns), extracted parasitics, SDC as in the final report.\n"
    for corner in ("slow", "fast"):
        for check, side in (("setup", "max"), ("hold", "min")):
            reg = path(corner, side, "sync2$_DFF_PN0_", "cnt[4]$_DFFE_PN0P_", SLACKS[(corner, check)])
            text += f"\n=== {corner} {check} reg to reg\n{reg}"
            text += f"\n=== {corner} {check} all paths\n{reg}"
            if check == "setup":
                text += path(corner, side, "en", "trim_q_b[0]", PORT_SETUP[corner])
    return text + "\n=== end\n"


def finish_report():
    return ("finish report_checks -path_delay max reg to reg\n"
            + path("slow", "max", "sync2$_DFF_PN0_", "cnt[4]$_DFFE_PN0P_", 4998.55)
            + "finish report_checks -path_delay min reg to reg\n"
            + path("fast", "min", "run$_DFFE_PN0P_", "ck$_DFFE_PN0P_", 0.12))


def write_work(fixture):
    """The stock flow's folders for this design, as the stand-in run.sh copies them."""
    for kind in ("reports", "logs", "results"):
        (fixture / kind).mkdir(parents=True)
    (fixture / "reports/5_route_drc.rpt").write_text("")
    (fixture / "reports/6_corners.rpt").write_text(corners_report())
    (fixture / "reports/6_finish.rpt").write_text(finish_report())
    (fixture / "logs/5_2_route.log").write_text("[INFO DRT-0198] Complete detail routing.\n"
                                               "Elapsed time: 0:06.12[h:]min:sec.\n")
    (fixture / "logs/5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    (fixture / "logs/6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": 14.0866, "finish__timing__hold__ws": 0.1168,
        "finish__flow__errors__count": 0, "finish__design__instance__count__stdcell": 71,
        "finish__design__instance__area__stdcell": 1081.38, "finish__design__core__area": 10238.7,
        "finish__design__die__area": 20733.1}))
    (fixture / "results/6_final.sdc").write_text("set_timing_derate -early 0.9500\n"
                                                 "set_timing_derate -late 1.0500\n")
    (fixture / "results/5_2_route.odb").write_text("")


RUN = """#!/usr/bin/env bash
# Stand-in for the stock flow: copies the fixture's folders into WORK_HOME's layout.
set -e
for kind in reports logs results; do
  mkdir -p "$1/$kind/ihp-sg13g2/seq"
  cp -r "$SEQ_FLOW_FIXTURE/$kind" "$1/$kind/ihp-sg13g2/seq/base"
done
exit "${SEQ_FLOW_RC:-0}"
"""


@pytest.fixture
def tree(tmp_path):
    root = tmp_path / "tree"
    (root / "benches").mkdir(parents=True)
    (root / "flow").mkdir()
    shutil.copy(ROOT / "benches/seq_flow.py", root / "benches")
    (root / "flow/run.sh").write_text(RUN)
    write_work(tmp_path / "fixture")
    return root


def bench(root, rc=0):
    env = {"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(root.parent / "run"),
           "SEQ_FLOW_FIXTURE": str(root.parent / "fixture"), "SEQ_FLOW_RC": str(rc)}
    return subprocess.run([sys.executable, str(root / "benches/seq_flow.py")], capture_output=True,
                          text=True, env=env, cwd=root)


def figures(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines() if " = " in line)


def test_prints_the_worse_corner_over_all_paths(tree):
    done = bench(tree)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["route_violations"] == "0"
    assert float(got["setup_slack_ns"]) == pytest.approx(14.0866)
    assert float(got["hold_slack_ns"]) == pytest.approx(0.1168)
    assert (tree.parent / "run/6_corners.rpt").is_file()


def test_a_failed_flow_fails(tree):
    done = bench(tree, rc=2)
    assert done.returncode != 0
    assert "route_violations" not in done.stdout


@pytest.mark.parametrize("name", ["reports/5_route_drc.rpt", "reports/6_corners.rpt",
                                  "reports/6_finish.rpt", "logs/6_report.json"])
def test_a_missing_report_fails(tree, name):
    (tree.parent / "fixture" / name).unlink()
    done = bench(tree)
    assert done.returncode != 0
    assert "slack_ns" not in done.stdout


def test_an_unreadable_route_report_fails(tree):
    (tree.parent / "fixture/reports/5_route_drc.rpt").write_text("something else\n")
    assert bench(tree).returncode != 0


def test_a_route_violation_is_counted_against_the_metrics(tree):
    fixture = tree.parent / "fixture"
    (fixture / "reports/5_route_drc.rpt").write_text(
        "violation type: Short\n\tsrcs: net:a net:b\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n")
    assert bench(tree).returncode != 0  # the route step's metrics still say 0
    (fixture / "logs/5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 1}))
    done = bench(tree)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["route_violations"] == "1"


def test_a_missing_corner_fails(tree):
    rpt = tree.parent / "fixture/reports/6_corners.rpt"
    rpt.write_text(rpt.read_text().replace("Corner: fast", "Corner: slow"))
    assert bench(tree).returncode != 0


def test_an_unfinished_route_fails(tree):
    (tree.parent / "fixture/logs/5_2_route.log").write_text("[INFO DRT-0195] Start detail routing.\n")
    assert bench(tree).returncode != 0


def test_a_lost_derate_fails(tree):
    (tree.parent / "fixture/results/6_final.sdc").write_text("set_timing_derate -late 1.0500\n")
    assert bench(tree).returncode != 0

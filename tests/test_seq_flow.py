import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import seq_flow  # noqa: E402
import printed

SLACKS = {  # (corner, section): (start, end, slack)
    ("slow", "setup reg to reg"): ("cnt[2]$_DFFE_PN0P_", "cnt[4]$_DFFE_PN0P_", 4998.5210),
    ("fast", "setup reg to reg"): ("cnt[2]$_DFFE_PN0P_", "cnt[4]$_DFFE_PN0P_", 4999.2949),
    ("slow", "setup from registers"): ("ck$_DFFE_PN0P_", "ck_b", 4994.2266),
    ("fast", "setup from registers"): ("ck$_DFFE_PN0P_", "ck_b", 4994.5679),
    ("slow", "setup async"): ("en", "ck_b", 13.5277),
    ("fast", "setup async"): ("en", "ck_b", 14.4096),
    ("slow", "setup async clear"): ("en", "ck_b", 13.5277),
    ("fast", "setup async clear"): ("en", "ck_b", 14.4096),
    ("slow", "setup async gates"): ("en", "trim_q_b[2]", 19.1750),
    ("fast", "setup async gates"): ("en", "trim_q_b[2]", 19.6693),
    ("slow", "hold reg to reg"): ("run$_DFFE_PN0P_", "ck$_DFFE_PN0P_", 0.3663),
    ("fast", "hold reg to reg"): ("run$_DFFE_PN0P_", "ck$_DFFE_PN0P_", 0.1222),
}

# A stand-in for the flow's netlist: the kit's flops under the flow's instance names, the next state
# as assignments, one kit gate on bias_en (ready_d's compare is where a test plants its slip).
NETLIST = r"""module seq (bias_en, bias_en_b, chop_en, chop_en_b, ck, ck_b, clk, en, ready, trim, trim_q, trim_q_b);
 output bias_en, bias_en_b, chop_en, chop_en_b, ck, ck_b, ready;
 output [3:0] trim_q, trim_q_b;
 input clk, en;
 input [3:0] trim;
 wire sync1, sync2, run, q_chop, q_ck, q_ready;
 wire [4:0] cnt;
 wire [4:0] cnt_d = (sync2 && cnt != 5'd22) ? cnt + 5'd1 : cnt;
 wire chop_d = q_chop | (sync2 && cnt == 5'd1);
 wire run_d = run | (sync2 && cnt == 5'd9);
 wire ready_d = q_ready | (sync2 && cnt == 5'd21);
 wire ck_d = run ? ~q_ck : q_ck;
 sg13g2_dfrbpq_1 \sync1$_DFF_PN0_  (.RESET_B(en),
    .D(1'b1), .Q(sync1), .CLK(clk));
 sg13g2_dfrbpq_1 \sync2$_DFF_PN0_  (.RESET_B(en), .D(sync1), .Q(sync2), .CLK(clk));
 sg13g2_dfrbpq_1 \run$_DFFE_PN0P_  (.RESET_B(en), .D(run_d), .Q(run), .CLK(clk));
 sg13g2_dfrbpq_1 \chop_en$_DFFE_PN0P_  (.RESET_B(en), .D(chop_d), .Q(q_chop), .CLK(clk));
 sg13g2_dfrbpq_1 \ck$_DFFE_PN0P_  (.RESET_B(en), .D(ck_d), .Q(q_ck), .CLK(clk));
 sg13g2_dfrbpq_1 \ready$_DFFE_PN0P_  (.RESET_B(en), .D(ready_d), .Q(q_ready), .CLK(clk));
 sg13g2_dfrbpq_1 \cnt[0]$_DFFE_PN0P_  (.RESET_B(en), .D(cnt_d[0]), .Q(cnt[0]), .CLK(clk));
 sg13g2_dfrbpq_1 \cnt[1]$_DFFE_PN0P_  (.RESET_B(en), .D(cnt_d[1]), .Q(cnt[1]), .CLK(clk));
 sg13g2_dfrbpq_1 \cnt[2]$_DFFE_PN0P_  (.RESET_B(en), .D(cnt_d[2]), .Q(cnt[2]), .CLK(clk));
 sg13g2_dfrbpq_1 \cnt[3]$_DFFE_PN0P_  (.RESET_B(en), .D(cnt_d[3]), .Q(cnt[3]), .CLK(clk));
 sg13g2_dfrbpq_1 \cnt[4]$_DFFE_PN0P_  (.RESET_B(en), .D(cnt_d[4]), .Q(cnt[4]), .CLK(clk));
 sg13g2_dlygate4sd3_1 hold1 (.A(1'b0), .X());
 sg13g2_a21o_1 gate (.A1(en), .A2(1'b1), .B1(1'b0), .X(bias_en));
 assign bias_en_b = ~bias_en;
 assign chop_en = q_chop;
 assign chop_en_b = ~q_chop;
 assign ck = q_ck;
 assign ck_b = ~q_ck;
 assign ready = q_ready;
 assign trim_q = trim & {4{en}};
 assign trim_q_b = ~trim_q;
endmodule
"""


def sdf(scale):
    """An SDF as OpenSTA writes it: (min::max) triples, a COND with '&', escaped instance names."""
    d = lambda v: f"({v * scale:.4f}::{v * scale:.4f})"
    flops = "".join(
        f' (CELL\n  (CELLTYPE "sg13g2_dfrbpq_1")\n  (INSTANCE {name}\\$_DFFE_PN0P_)\n  (DELAY\n   (ABSOLUTE\n'
        f"    (IOPATH RESET_B Q () {d(0.5082)})\n    (IOPATH CLK Q {d(0.3384)} {d(0.3276)})\n   )\n  )\n"
        f"  (TIMINGCHECK\n    (SETUP (posedge D) (posedge CLK) {d(0.19)})\n  )\n )\n"
        for name in ("chop_en", "ck", "ready"))
    return ('(DELAYFILE\n (SDFVERSION "3.0")\n (DESIGN "seq")\n (VENDOR "Parallax")\n (DIVIDER /)\n'
            f' (VOLTAGE 1.080::1.080)\n (TIMESCALE 1ns)\n (CELL\n  (CELLTYPE "seq")\n  (INSTANCE)\n  (DELAY\n'
            f"   (ABSOLUTE\n    (INTERCONNECT en gate/A1 {d(0.0056)} {d(0.0049)})\n   )\n  )\n )\n"
            ' (CELL\n  (CELLTYPE "sg13g2_a21o_1")\n  (INSTANCE gate)\n  (DELAY\n   (ABSOLUTE\n'
            f"    (IOPATH A1 X {d(0.1868)} {d(0.1880)})\n    (COND B1 == 1'b0\n     (IOPATH A1 X {d(0.1868)} {d(0.1880)}))\n"
            f"    (COND A1 == 1'b0 & A2 == 1'b0\n     (IOPATH B1 X {d(0.1334)} {d(0.1464)}))\n   )\n  )\n )\n"
            + flops + ")\n")


def path(corner, side, start, end, slack):
    return (f"Startpoint: {start} (rising edge-triggered flip-flop clocked by clk)\n"
            f"Endpoint: {end} (rising edge-triggered flip-flop clocked by clk)\n"
            f"Path Group: clk\nPath Type: {side}\nCorner: {corner}\n\n"
            "    Delay      Time   Description\n"
            "-------------------------------------------------------------\n"
            f"          {slack:.4f}   slack (MET)\n\n")


def corners_report(slacks=SLACKS, arcs=1):
    text = ("Worst slack of each corner (ns), extracted parasitics, SDC as in the final report.\n"
            f"Reset-to-Q arcs enabled: {arcs}\n")
    for corner in ("slow", "fast"):
        one = lambda title, side: path(corner, side, *slacks[(corner, title)])
        for title in ("setup reg to reg", "setup from registers", "setup async", "setup async clear",
                      "setup async gates"):
            text += f"\n=== {corner} {title}\n{one(title, 'max')}"
        text += f"\n=== {corner} setup all paths\n{one('setup async', 'max')}{one('setup from registers', 'max')}"
        text += f"\n=== {corner} hold reg to reg\n{one('hold reg to reg', 'min')}"
        text += f"\n=== {corner} hold all paths\n{one('hold reg to reg', 'min')}"
    return text + "\n=== end\n"


def finish_report():
    return ("finish report_checks -path_delay max reg to reg\n"
            + path("slow", "max", "cnt[2]$_DFFE_PN0P_", "cnt[4]$_DFFE_PN0P_", 4998.52)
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
        "finish__timing__setup__ws": 13.5277, "finish__timing__hold__ws": 0.1222,
        "finish__flow__errors__count": 0, "finish__design__instance__count__stdcell": 71,
        "finish__design__instance__area__stdcell": 1065.05, "finish__design__core__area": 1632.96,
        "finish__design__die__area": 2098.56}))
    (fixture / "results/6_final.sdc").write_text("set_timing_derate -early 0.9500\n"
                                                 "set_timing_derate -late 1.0500\n")
    (fixture / "results/5_2_route.odb").write_text("")
    (fixture / "results/6_final.v").write_text(NETLIST)
    (fixture / "results/6_final_slow.sdf").write_text(sdf(1.0))
    (fixture / "results/6_final_fast.sdf").write_text(sdf(0.4))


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
    for part in ("benches/seq_flow.py", "benches/seq_tb.py", "tb/seq_tb.sv", "rtl/seq.sv"):
        (root / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / part, root / part)
    (root / "flow").mkdir()
    (root / "flow/run.sh").write_text(RUN)
    write_work(tmp_path / "fixture")
    return root


def fixture_file(tree, name):
    return tree.parent / "fixture" / name


def bench(root, rc=0):
    env = {"PATH": os.environ["PATH"], "PDK_ROOT": os.environ["PDK_ROOT"], "SIGNOFF_DIR": str(root.parent / "run"),
           "SEQ_FLOW_FIXTURE": str(root.parent / "fixture"), "SEQ_FLOW_RC": str(rc)}
    return subprocess.run([sys.executable, str(root / "benches/seq_flow.py")], capture_output=True,
                          text=True, env=env, cwd=root)


def figures(stdout):
    return printed.figures(stdout, float)


def test_prints_the_worse_corners_figures(tree):
    done = bench(tree)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["route_violations"] == 0
    assert got["setup_slack_ns"] == pytest.approx(4994.2266)  # from registers, not en's 20 ns bound
    assert got["hold_slack_ns"] == pytest.approx(0.1222)
    assert got["async_slack_ns"] == pytest.approx(13.5277)
    assert got["die_area_um2"] == pytest.approx(2098.56)
    for name in ("net_failures", "net_unknown_outputs"):
        assert got[name] == got[f"{name}_slow"] == got[f"{name}_fast"] == 0
    assert (tree.parent / "run/6_corners.rpt").is_file()
    assert (tree.parent / "run/netlist_icarus.log").is_file()


def test_the_worse_corner_is_taken(tree):
    slacks = dict(SLACKS)
    slacks[("fast", "setup async")] = ("trim[1]", "trim_q[1]", 12.5)
    slacks[("fast", "setup async gates")] = ("trim[1]", "trim_q[1]", 12.5)
    slacks[("slow", "setup from registers")] = ("ck$_DFFE_PN0P_", "ck_b", 4995.0)
    fixture_file(tree, "reports/6_corners.rpt").write_text(corners_report(slacks))
    report = json.loads(fixture_file(tree, "logs/6_report.json").read_text())
    fixture_file(tree, "logs/6_report.json").write_text(json.dumps({**report, "finish__timing__setup__ws": 12.5}))
    done = bench(tree)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["async_slack_ns"] == pytest.approx(12.5)
    assert got["setup_slack_ns"] == pytest.approx(4994.5679)


def test_a_netlist_slip_is_counted_at_both_corners(tree):
    netlist = fixture_file(tree, "results/6_final.v")
    netlist.write_text(netlist.read_text().replace("cnt == 5'd21", "cnt == 5'd20"))  # ready one clk early
    done = bench(tree)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["net_failures_slow"] > 0 and got["net_failures_fast"] > 0
    assert got["net_failures"] == max(got["net_failures_slow"], got["net_failures_fast"])


def test_a_flop_en_does_not_clear_is_unknown_on_the_netlist(tree):
    netlist = fixture_file(tree, "results/6_final.v")
    netlist.write_text(netlist.read_text().replace(r"\run$_DFFE_PN0P_  (.RESET_B(en)",
                                                   r"\run$_DFFE_PN0P_  (.RESET_B(1'b1)"))
    got = figures(bench(tree).stdout)
    assert got["net_unknown_outputs_slow"] > 0 and got["net_unknown_outputs"] > 0


def test_a_failed_flow_fails(tree):
    done = bench(tree, rc=2)
    assert done.returncode != 0
    assert "route_violations" not in done.stdout


@pytest.mark.parametrize("name", ["reports/5_route_drc.rpt", "reports/6_corners.rpt",
                                  "reports/6_finish.rpt", "logs/6_report.json", "results/6_final.v",
                                  "results/6_final_slow.sdf", "results/6_final_fast.sdf"])
def test_a_missing_report_fails(tree, name):
    fixture_file(tree, name).unlink()
    done = bench(tree)
    assert done.returncode != 0
    assert "slack_ns" not in done.stdout


@pytest.mark.parametrize("value", [None, "2098.56", 0], ids=["missing", "text", "zero"])
def test_a_missing_or_garbled_die_area_fails(tree, value):
    report = json.loads(fixture_file(tree, "logs/6_report.json").read_text())
    report.pop("finish__design__die__area")
    if value is not None:
        report["finish__design__die__area"] = value
    fixture_file(tree, "logs/6_report.json").write_text(json.dumps(report))
    done = bench(tree)
    assert done.returncode != 0
    assert "die_area_um2" not in done.stdout


def test_an_unreadable_route_report_fails(tree):
    fixture_file(tree, "reports/5_route_drc.rpt").write_text("something else\n")
    assert bench(tree).returncode != 0


def test_a_route_violation_is_counted_against_the_metrics(tree):
    fixture_file(tree, "reports/5_route_drc.rpt").write_text(
        "violation type: Short\n\tsrcs: net:a net:b\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n")
    assert bench(tree).returncode != 0  # the route step's metrics still say 0
    fixture_file(tree, "logs/5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 1}))
    done = bench(tree)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["route_violations"] == 1


def corners_edit(tree, old, new):
    rpt = fixture_file(tree, "reports/6_corners.rpt")
    assert old in rpt.read_text()
    rpt.write_text(rpt.read_text().replace(old, new))


@pytest.mark.parametrize("old, new", [
    ("Corner: fast", "Corner: slow"),                                       # a corner missing
    ("Reset-to-Q arcs enabled: 1", "Reset-to-Q arcs enabled: 0"),           # clear arcs off
    ("Startpoint: ck$_DFFE_PN0P_", "Startpoint: en"),                       # an input among registers
    ("Endpoint: trim_q_b[2]", "Endpoint: chop_en"),                         # a clocked output as a gate's
    ("=== slow setup async clear", "=== slow setup async clr"),             # a section missing
], ids=["corner", "clear arcs", "from registers", "gates", "section"])
def test_a_wrong_corner_report_fails(tree, old, new):
    corners_edit(tree, old, new)
    done = bench(tree)
    assert done.returncode != 0
    assert "async_slack_ns" not in done.stdout


def test_no_clear_path_fails(tree):
    rpt = fixture_file(tree, "reports/6_corners.rpt")
    text = rpt.read_text()
    start = text.index("=== fast setup async clear\n") + len("=== fast setup async clear\n")
    rpt.write_text(text[:start] + "No paths found.\n" + text[text.index("=== fast setup async gates"):])
    assert bench(tree).returncode != 0


def test_an_async_section_that_misses_the_clear_paths_fails(tree):
    slacks = dict(SLACKS)
    slacks[("slow", "setup async")] = ("en", "trim_q_b[2]", 19.1750)  # worse clear path left out
    fixture_file(tree, "reports/6_corners.rpt").write_text(corners_report(slacks))
    assert bench(tree).returncode != 0


def test_an_unfinished_route_fails(tree):
    fixture_file(tree, "logs/5_2_route.log").write_text("[INFO DRT-0195] Start detail routing.\n")
    assert bench(tree).returncode != 0


def test_a_lost_derate_fails(tree):
    fixture_file(tree, "results/6_final.sdc").write_text("set_timing_derate -late 1.0500\n")
    assert bench(tree).returncode != 0


@pytest.mark.parametrize("spoil", [
    lambda t: "garbage\n",                                                  # no DELAYFILE
    lambda t: t.replace("(INSTANCE gate)", "(INSTANCE no_such_gate)"),      # Icarus can't place it
    lambda t: re.sub(r"\(IOPATH CLK Q [^\n]*\)\n", "", t),                  # no delay on the outputs
], ids=["garbled", "unknown instance", "no delays"])
def test_an_sdf_icarus_cant_use_fails(tree, spoil):
    sdf_file = fixture_file(tree, "results/6_final_fast.sdf")
    sdf_file.write_text(spoil(sdf_file.read_text()))
    done = bench(tree)
    assert done.returncode != 0
    assert "net_failures" not in done.stdout


def test_sdf_for_icarus_known_answer():
    text = ("(DELAYFILE\n (CELL\n    (COND A1 == 1'b0 & A2 == 1'b1\n    (COND A == 1'b0 | B == 1'b1\n"
            "    (COND (A1 == 1'b0 && A2 == 1'b1)\n    (IOPATH A X (0.1::0.2) (0.1::0.2))\n)\n")
    fixed, edits = seq_flow.sdf_for_icarus(text)
    assert edits == 2
    assert "(COND A1 == 1'b0 && A2 == 1'b1\n" in fixed and "(COND A == 1'b0 || B == 1'b1\n" in fixed
    assert "(COND (A1 == 1'b0 && A2 == 1'b1)\n" in fixed
    assert fixed.count("\n") == text.count("\n")
    with pytest.raises(seq_flow.Failed):
        seq_flow.sdf_for_icarus("")


PARAMS = {"N_BIAS": 2, "N_STATIC": 8, "N_READY": 12}


def test_flop_probes_known_answer():
    probes = seq_flow.flop_probes(NETLIST, PARAMS)
    assert "assign q_sync1 = dut.\\sync1$_DFF_PN0_ .Q;\n" in probes
    assert "assign q_cnt[4] = dut.\\cnt[4]$_DFFE_PN0P_ .Q;\n" in probes
    assert probes.count("assign ") == 11  # six registers and a 5-bit counter (22 counts)


@pytest.mark.parametrize("old, new", [
    (r"\run$_DFFE_PN0P_", r"\running$_DFFE_PN0P_"),                        # a register not found
    (r"\cnt[4]$_DFFE_PN0P_", r"\cnt[3]$_DFFE_PN0P_"),                       # two for one register
    (".Q(run)", ".QQ(run)"),                                                # no Q pin
    ("sg13g2_dlygate4sd3_1 hold1", "sg13g2_dlhq_1 \\extra$_DLATCH_"),       # a latch the design lacks
], ids=["missing", "twice", "no Q", "extra latch"])
def test_flop_probes_refusals(old, new):
    with pytest.raises(seq_flow.Failed):
        seq_flow.flop_probes(NETLIST.replace(old, new), PARAMS)


def test_flop_probes_width_follows_the_counts():
    with pytest.raises(seq_flow.Failed):  # 32 counts need a sixth counter bit that the netlist lacks
        seq_flow.flop_probes(NETLIST, {**PARAMS, "N_READY": 22})

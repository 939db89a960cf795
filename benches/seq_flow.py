"""Builds the wake-up sequencer with the kit's stock OpenROAD flow and prints its routing violations and worst slacks.

    python3 benches/seq_flow.py [--out DIR] [--keep] [--record doc/seq_flow.md] [--png doc/img/seq_layout.png]

The flow works in a fresh folder outside the project's tree; the reports read here and the tails of
the flow's logs are copied to $SIGNOFF_DIR, or to --out.
"""

import argparse
import datetime
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][+-]?\d+)?"
DERATE = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")
COPIED = ["reports/5_route_drc.rpt", "reports/6_finish.rpt", "reports/6_corners.rpt",
          "reports/synth_stat.txt", "reports/4_cts_final.rpt", "logs/5_2_route.json",
          "logs/6_report.json", "results/6_final.sdc"]
TAIL = 40  # lines of each log kept


class Failed(Exception):
    pass


def fail(msg):
    raise Failed(msg)


def read(path):
    if not path.is_file():
        fail(f"missing {path}")
    return path.read_text(errors="replace")


def sections(text, marker):
    """Splits a report at lines starting with marker: {title: body}."""
    found, title = {}, None
    for line in text.splitlines():
        if line.startswith(marker):
            title = line[len(marker):].strip()
            found[title] = []
        elif title is not None:
            found[title].append(line)
    return {k: "\n".join(v) for k, v in found.items()}


def paths(body):
    """The paths of a report_checks section: [(corner, path type, start, end, slack)]."""
    found = []
    for chunk in re.split(r"\n(?=Startpoint: )", body):
        if "Startpoint:" not in chunk:
            continue
        start = re.search(r"^Startpoint: (\S+)", chunk, re.M)
        end = re.search(r"^Endpoint: (\S+)", chunk, re.M)
        corner = re.search(r"^Corner: (\S+)", chunk, re.M)
        kind = re.search(r"^Path Type: (\S+)", chunk, re.M)
        slack = re.search(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)", chunk, re.M)
        if not (start and end and corner and kind and slack):
            fail(f"a path in the report can't be parsed:\n{chunk[:400]}")
        # Registers by their RTL names (Yosys adds $_DFF..._ to the instances).
        found.append((corner.group(1), kind.group(1), start.group(1).split("$")[0],
                      end.group(1).split("$")[0], float(slack.group(1))))
    return found


def route_violations(work):
    rpt = work / "reports/5_route_drc.rpt"
    log = work / "logs/5_2_route.log"
    metrics = work / "logs/5_2_route.json"
    if not re.search(r"^Elapsed time: ", read(log), re.M):
        fail(f"detailed routing did not finish ({log} has no closing line)")
    if not (work / "results/5_2_route.odb").is_file():
        fail("detailed routing wrote no database (5_2_route.odb)")
    text = read(rpt)
    count = len(re.findall(r"^\s*violation type: ", text, re.M))
    if count == 0 and text.strip():
        fail(f"{rpt} is not empty but holds no violation that can be read")
    metric = json.loads(read(metrics)).get("detailedroute__route__drc_errors")
    if metric is None:
        fail(f"{metrics} has no detailedroute__route__drc_errors")
    if int(metric) != count:
        fail(f"{rpt} lists {count} violations, the route step's metrics {metric}")
    return count


def corner_slacks(work):
    """{(corner, check): {"reg": path, "all": path}} from the flow's own per-corner report."""
    text = read(work / "reports/6_corners.rpt")
    if "=== end" not in text:
        fail("6_corners.rpt stops early")
    secs = sections(text, "=== ")
    found = {}
    for corner in CORNERS:
        for check, side in CHECKS.items():
            entry = {}
            for scope, title in (("reg", "reg to reg"), ("all", "all paths")):
                key = f"{corner} {check} {title}"
                if key not in secs:
                    fail(f"6_corners.rpt has no section '{key}'")
                got = paths(secs[key])
                if not got:
                    fail(f"6_corners.rpt: no path for '{key}' (corner {corner} not found)")
                for c, kind, *_ in got:
                    if c != corner or kind != side:
                        fail(f"6_corners.rpt: '{key}' holds a {kind} path at corner {c}")
                entry[scope] = min(got, key=lambda p: p[4])
            found[(corner, check)] = entry
    return found


def finish_check(work, slacks):
    """The flow's own final report and metrics must agree with the per-corner report."""
    secs = sections(read(work / "reports/6_finish.rpt"), "finish ")
    for check, side in CHECKS.items():
        key = f"report_checks -path_delay {side} reg to reg"
        if key not in secs:
            fail(f"6_finish.rpt has no section '{key}'")
        got = paths(secs[key])
        if len(got) != 1:
            fail(f"6_finish.rpt: '{key}' holds {len(got)} paths")
        corner, _, _, _, slack = got[0]
        worst = min(slacks[(c, check)]["reg"][4] for c in CORNERS)
        if abs(worst - slack) > 0.0051:
            fail(f"6_finish.rpt gives {check} slack {slack} ns reg to reg, 6_corners.rpt {worst} ns")
        if corner not in CORNERS:
            fail(f"6_finish.rpt: {check} path at an unknown corner {corner}")
    metrics = json.loads(read(work / "logs/6_report.json"))
    for check in CHECKS:
        key = f"finish__timing__{check}__ws"
        if key not in metrics:
            fail(f"6_report.json has no {key}")
        worst = min(slacks[(c, check)]["all"][4] for c in CORNERS)
        if abs(worst - float(metrics[key])) > 0.001:
            fail(f"6_report.json gives {key} {metrics[key]}, 6_corners.rpt {worst} ns")
    if int(metrics.get("finish__flow__errors__count", 1)) != 0:
        fail("the flow's final step counted errors")
    return metrics


def git_commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True)
    if head.returncode:
        fail("git rev-parse failed")
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "rtl/seq.sv", "flow",
                            "benches/seq_flow.py"], cwd=ROOT, capture_output=True, text=True)
    return head.stdout.strip() + (" with uncommitted changes to the flow's sources"
                                  if dirty.stdout.strip() else "")


def copy_out(work, out, runlog):
    out.mkdir(parents=True, exist_ok=True)
    for rel in COPIED:
        src = work / rel
        if src.is_file():
            shutil.copy2(src, out / src.name)
    with open(out / "seq_flow_logs.txt", "w") as f:
        for log in sorted((work / "logs").glob("*.log")):
            lines = log.read_text(errors="replace").splitlines()
            f.write(f"==== {log.name} (last {TAIL} of {len(lines)} lines)\n")
            f.write("\n".join(lines[-TAIL:]) + "\n")
        lines = runlog.read_text(errors="replace").splitlines() if runlog.is_file() else []
        f.write(f"==== make (last {TAIL} of {len(lines)} lines)\n" + "\n".join(lines[-TAIL:]) + "\n")


def versions():
    found = []
    for tool, flag in (("openroad", "-version"), ("yosys", "-V")):
        run = subprocess.run([tool, flag], capture_output=True, text=True)
        if run.returncode or not run.stdout.strip():
            fail(f"{tool} {flag} failed")
        line = run.stdout.strip().splitlines()[0]
        found.append(line if line.lower().startswith(tool) else f"{tool} {line}")
    return ", ".join(found)


def record(path, cmd, stamp, commit, seconds, violations, slacks, metrics, png):
    row = lambda c: (f"| {c} | {slacks[(c, 'setup')]['reg'][4]:.4f} | {slacks[(c, 'hold')]['reg'][4]:.4f} "
                     f"| {slacks[(c, 'setup')]['all'][4]:.4f} | {slacks[(c, 'hold')]['all'][4]:.4f} |")
    path_of = lambda c, k: f"`{slacks[(c, k)]['reg'][2]}` to `{slacks[(c, k)]['reg'][3]}`"
    lines = [
        "# The wake-up sequencer through the kit's stock OpenROAD flow",
        "",
        f"Generated by `{cmd}` on {stamp}, at commit {commit}; rerun it to renew this page.",
        f"Tools: {versions()}.",
        "",
        "The flow (OpenROAD-flow-scripts, platform ihp-sg13g2) builds `rtl/seq.sv` with `flow/config.mk`",
        "and the constraints `flow/seq.sdc`: clk at 200 kHz, slow (1.08 V, 125 C) and fast (1.32 V, -40 C)",
        "corners in one session, a 5 % derate early and late, parasitics extracted after routing.",
        "Slacks in ns, each corner's worst; the rows judge the worse corner over all paths.",
        "",
        "| corner | setup, reg to reg | hold, reg to reg | setup, all paths | hold, all paths |",
        "|---|---|---|---|---|",
        row("slow"),
        row("fast"),
        "",
        "All paths adds the bounds on en and trim (20 ns, no clock relation) and the outputs' budgets.",
        f"Worst register paths: setup {path_of('slow', 'setup')} (slow), hold {path_of('fast', 'hold')} (fast).",
        "",
        "| figure | value |",
        "|---|---|",
        f"| routing violations (detailed router) | {violations} |",
        f"| standard cells (no fill) | {int(metrics['finish__design__instance__count__stdcell'])} |",
        f"| standard-cell area | {float(metrics['finish__design__instance__area__stdcell']):.1f} um2 |",
        f"| core area | {float(metrics['finish__design__core__area']):.1f} um2 |",
        f"| die area | {float(metrics['finish__design__die__area']):.1f} um2 |",
        f"| flow wall time (2 threads) | {seconds:.0f} s |",
        "",
    ]
    if png:
        rel = os.path.relpath(png, path.parent)
        lines += [f"![The routed sequencer]({rel})", ""]
    path.write_text("\n".join(lines))


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", help="folder for the copied reports (default $SIGNOFF_DIR)")
    ap.add_argument("--keep", action="store_true", help="keep the flow's work folder")
    ap.add_argument("--record", help="write the record page here")
    ap.add_argument("--png", help="draw the routed layout here (tools/layout_png.py)")
    args = ap.parse_args()
    out = args.out or os.environ.get("SIGNOFF_DIR")
    if not out:
        print("seq_flow: give --out or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    out = Path(out).resolve()
    # Outside the tree, on a short path (yosys-abc).
    home = Path(tempfile.mkdtemp(prefix="seq_flow.", dir="/tmp"))
    work = home / "work"
    design = Path("ihp-sg13g2/seq/base")
    runlog = home / "make.log"
    status = 1
    try:
        t0 = time.monotonic()
        with open(runlog, "w") as log:
            rc = subprocess.run(["bash", str(ROOT / "flow/run.sh"), str(work)], cwd=ROOT,
                                stdout=log, stderr=subprocess.STDOUT).returncode
        seconds = time.monotonic() - t0
        flat = home / "flat"  # reports/, logs/, results/ of this design
        flat.mkdir()
        for kind in ("reports", "logs", "results"):
            (flat / kind).symlink_to(work / kind / design)
        copy_out(flat, out, runlog)
        print(f"seq_flow: flow/run.sh took {seconds:.0f} s, make exited with {rc}; work folder {work}")
        if rc:
            tail = runlog.read_text(errors="replace").splitlines()[-15:]
            fail("the flow failed:\n" + "\n".join(tail))
        sdc = read(flat / "results/6_final.sdc")
        if not all(d in sdc for d in DERATE):
            fail("the final SDC has lost the 5 % derate")
        violations = route_violations(flat)
        slacks = corner_slacks(flat)
        metrics = finish_check(flat, slacks)
        for check in CHECKS:
            for c in CORNERS:
                reg, every = slacks[(c, check)]["reg"], slacks[(c, check)]["all"]
                print(f"seq_flow: {check} at {c}: {reg[4]:.4f} ns reg to reg ({reg[2]} to {reg[3]}); "
                      f"{every[4]:.4f} ns over all paths ({every[2]} to {every[3]})")
        print(f"seq_flow: core {float(metrics['finish__design__core__area']):.1f} um2, "
              f"die {float(metrics['finish__design__die__area']):.1f} um2; reports in {out}")
        # The design's worst slack: every constrained path, the ports' bounds and budgets included.
        setup = min(slacks[(c, "setup")]["all"][4] for c in CORNERS)
        hold = min(slacks[(c, "hold")]["all"][4] for c in CORNERS)
        print(f"route_violations = {violations}")
        print(f"setup_slack_ns = {setup:.4f}")
        print(f"hold_slack_ns = {hold:.4f}")
        print(f"cells = {int(metrics['finish__design__instance__count__stdcell'])}")
        print(f"area_um2 = {float(metrics['finish__design__instance__area__stdcell']):.2f}")
        png = Path(args.png).resolve() if args.png else None
        if png:
            gds = flat / "results/6_final.gds"
            if not gds.is_file():
                fail(f"missing {gds}")
            lyp = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2/sg13g2.lyp"
            draw = subprocess.run(["klayout", "-b", "-r", str(ROOT / "tools/layout_png.py"), "-rd", f"gds={gds}",
                                   "-rd", f"png={png}", "-rd", f"lyp={lyp}", "-rd", "width=640", "-rd", "text=false",
                                   "-rd", "max_bytes=100000"],
                                  capture_output=True, text=True)
            if draw.returncode or not png.is_file():
                fail(f"klayout could not draw the layout:\n{draw.stdout}{draw.stderr}")
            print(draw.stdout.strip())
        if args.record:
            cmd = "python3 benches/seq_flow.py " + " ".join(sys.argv[1:])
            stamp = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
            record(Path(args.record).resolve(), cmd, stamp, git_commit(), seconds, violations,
                   slacks, metrics, png)
            print(f"seq_flow: wrote {args.record}")
        status = 0
    except Failed as e:
        print(f"seq_flow: FAILED: {e}", file=sys.stderr)
    finally:
        if args.keep:
            print(f"seq_flow: kept {home}")
        else:
            shutil.rmtree(home, ignore_errors=True)
    return status


if __name__ == "__main__":
    sys.exit(main())

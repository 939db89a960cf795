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

sys.path.insert(0, str(Path(__file__).resolve().parent))
import seq_tb as tb  # noqa: E402  (the bench's build and run, shared with the RTL's bench)

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}
# Each corner's sections in 6_corners.rpt (flow/corners.tcl), as (check, title)
SECTIONS = (("setup", "reg to reg"), ("setup", "from registers"), ("setup", "async"),
            ("setup", "async clear"), ("setup", "async gates"), ("setup", "all paths"),
            ("hold", "reg to reg"), ("hold", "all paths"))
ASYNC_INPUTS = re.compile(r"^(en|trim\[\d\])$")
CLOCKED_OUTPUTS = ("chop_en", "chop_en_b", "ck", "ck_b", "ready")
GATED_OUTPUTS = re.compile(r"^(bias_en|bias_en_b|trim_q\[\d\]|trim_q_b\[\d\])$")
REGISTERS = ("sync1", "sync2", "run", "chop_en", "ck", "ready")
# Icarus picks each corner's extreme from OpenSTA's (min::max) triples, which have no typical value.
PICK = {"slow": "-Tmax", "fast": "-Tmin"}
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][+-]?\d+)?"
DERATE = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")
COPIED = ["reports/5_route_drc.rpt", "reports/6_finish.rpt", "reports/6_corners.rpt",
          "reports/synth_stat.txt", "reports/4_cts_final.rpt", "logs/5_2_route.json",
          "logs/6_report.json", "results/6_final.sdc"]
TAIL = 40  # lines of each log kept


Failed = tb.Failed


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
    """{(corner, check, title): worst path} from the flow's per-corner report, each path checked."""
    text = read(work / "reports/6_corners.rpt")
    if "=== end" not in text:
        fail("6_corners.rpt stops early")
    if not re.search(r"^Reset-to-Q arcs enabled: 1$", text, re.M):
        fail("6_corners.rpt: the reset-to-Q arcs were not enabled")
    secs = sections(text, "=== ")
    found = {}
    for corner in CORNERS:
        for check, title in SECTIONS:
            key = f"{corner} {check} {title}"
            if key not in secs:
                fail(f"6_corners.rpt has no section '{key}'")
            got = paths(secs[key])
            if not got:
                fail(f"6_corners.rpt: no path for '{key}'")
            for c, kind, start, end, _ in got:
                if c != corner or kind != CHECKS[check]:
                    fail(f"6_corners.rpt: '{key}' holds a {kind} path at corner {c}")
                if title.startswith("async") and not ASYNC_INPUTS.match(start):
                    fail(f"6_corners.rpt: '{key}' holds a path from {start}")
                if title == "async clear" and (start != "en" or end not in CLOCKED_OUTPUTS):
                    fail(f"6_corners.rpt: '{key}' holds a path from {start} to {end}, not a clear path")
                if title == "async gates" and not GATED_OUTPUTS.match(end):
                    fail(f"6_corners.rpt: '{key}' holds a path to {end}")
                if title in ("reg to reg", "from registers") and ASYNC_INPUTS.match(start):
                    fail(f"6_corners.rpt: '{key}' holds a path from the input {start}")
            found[(corner, check, title)] = min(got, key=lambda p: p[4])
        worst = lambda title: found[(corner, "setup", title)][4]
        if worst("async") > min(worst("async clear"), worst("async gates")) + 0.00005:
            fail(f"6_corners.rpt: at {corner} the async section misses a clear or gate path")
        if abs(worst("all paths") - min(worst("from registers"), worst("async"))) > 0.00005:
            fail(f"6_corners.rpt: at {corner} the worst setup path over all paths is neither from a "
                 "register nor from en or trim")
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
        worst = min(slacks[(c, check, "reg to reg")][4] for c in CORNERS)
        if abs(worst - slack) > 0.0051:
            fail(f"6_finish.rpt gives {check} slack {slack} ns reg to reg, 6_corners.rpt {worst} ns")
        if corner not in CORNERS:
            fail(f"6_finish.rpt: {check} path at an unknown corner {corner}")
    metrics = json.loads(read(work / "logs/6_report.json"))
    for check in CHECKS:
        key = f"finish__timing__{check}__ws"
        if key not in metrics:
            fail(f"6_report.json has no {key}")
        worst = min(slacks[(c, check, "all paths")][4] for c in CORNERS)
        if abs(worst - float(metrics[key])) > 0.001:
            fail(f"6_report.json gives {key} {metrics[key]}, 6_corners.rpt {worst} ns")
    for key in ("finish__design__die__area", "finish__design__core__area",
                "finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell"):
        if not isinstance(metrics.get(key), (int, float)) or metrics[key] <= 0:
            fail(f"6_report.json has no positive {key}")
    if int(metrics.get("finish__flow__errors__count", 1)) != 0:
        fail("the flow's final step counted errors")
    return metrics


def flop_probes(netlist, params):
    """seq_flops.svh for the bench, each design flop by its Q pin, found by its name before '$'."""
    width = (params["N_BIAS"] + params["N_STATIC"] + params["N_READY"]).bit_length()  # $clog2(NCNT + 1)
    wanted = {name: f"q_{name}" for name in REGISTERS}
    wanted.update({f"cnt[{i}]": f"q_cnt[{i}]" for i in range(width)})
    found = {}
    for cell, inst, pins in re.findall(r"^\s*(sg13g2_\w+)\s+(\\\S+|[A-Za-z_]\w*)\s*\((.*?)\);", netlist, re.M | re.S):
        if not re.match(r"sg13g2_(s?df|dl[hl])", cell):
            continue
        name = inst.lstrip("\\").split("$")[0]
        if name not in wanted:
            fail(f"the netlist holds a flop or latch {inst} ({cell}) that is none of the design's registers")
        if name in found:
            fail(f"the netlist holds two flops for {name}")
        if not re.search(r"\.Q\s*\(", pins):
            fail(f"the netlist's flop {inst} has no Q pin connected")
        found[name] = inst
    missing = [name for name in wanted if name not in found]
    if missing:
        fail(f"the netlist keeps no flop for {', '.join(missing)}")
    ref = lambda inst: f"dut.{inst} .Q" if inst.startswith("\\") else f"dut.{inst}.Q"
    return "".join(f"assign {wanted[name]} = {ref(found[name])};\n" for name in wanted)


def sdf_for_icarus(text):
    """OpenSTA's SDF as Icarus reads it, and the number of lines changed."""
    if not text.lstrip().startswith("(DELAYFILE") or "(CELL" not in text:
        fail("the SDF holds no DELAYFILE with cells")
    lines, edits = [], 0
    for line in text.splitlines(keepends=True):
        # Double a COND's & and |. Icarus's parser takes only && and ||, and one such line voids the
        # whole file. Icarus ignores COND entries anyway and keeps the IOPATH written beside each.
        if "(COND" in line:
            fixed = re.sub(r"(?<![&|])([&|])(?![&|])", r"\1\1", line)
            edits += fixed != line
            line = fixed
        lines.append(line)
    return "".join(lines), edits


def cell_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set: the kit's cell models can't be found")
    folder = Path(pdk) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    return [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]


def netlist_runs(flat, sim):
    """{corner: (counts, largest clk-to-output ns, SDF lines changed)} of the final netlist's bench runs."""
    netlist = flat / "results/6_final.v"
    text = read(netlist)
    params = tb.design_parameters(read(tb.RTL))
    sim.mkdir(parents=True, exist_ok=True)
    (sim / "seq_flops.svh").write_text(flop_probes(text, params))
    log = sim / "icarus.log"
    log.write_text("")
    found = {}
    for corner in CORNERS:
        sdf, edits = sdf_for_icarus(read(flat / f"results/6_final_{corner}.sdf"))
        (sim / f"seq_{corner}.sdf").write_text(sdf)
        vvp = sim / f"seq_net_{corner}.vvp"
        # -ginterconnect, or Icarus has no place for the SDF's wire delays
        tb.build(vvp, [tb.TB, netlist, *cell_models()], log, params,
                 flags=["-gspecify", "-ginterconnect", PICK[corner]], defines=["NETLIST"], incdirs=[sim])
        out = tb.simulate(vvp, log, [f"+sdf={sim / f'seq_{corner}.sdf'}"])
        counts = tb.counts(out)
        delay = tb.clk_to_out_ns(out)
        if delay < 0.05 and counts["failures"] == 0:
            fail(f"the netlist at {corner}: outputs rose {delay} ns after clk, so no SDF delay was applied")
        tb.echo(f"netlist {corner}", out)
        found[corner] = (counts, delay, edits)
    return found


def git_commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True)
    if head.returncode:
        fail("git rev-parse failed")
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "rtl/seq.sv", "flow", "tb/seq_tb.sv",
                            "benches/seq_flow.py", "benches/seq_tb.py"], cwd=ROOT, capture_output=True, text=True)
    return head.stdout.strip() + (" with uncommitted changes to the flow's or the bench's sources"
                                  if dirty.stdout.strip() else "")


def copy_out(work, out, runlog, sim=None):
    out.mkdir(parents=True, exist_ok=True)
    for rel in COPIED:
        src = work / rel
        if src.is_file():
            shutil.copy2(src, out / src.name)
    if sim and (sim / "icarus.log").is_file():
        shutil.copy2(sim / "icarus.log", out / "netlist_icarus.log")
    with open(out / "seq_flow_logs.txt", "w") as f:
        for log in sorted((work / "logs").glob("*.log")):
            lines = log.read_text(errors="replace").splitlines()
            f.write(f"==== {log.name} (last {TAIL} of {len(lines)} lines)\n")
            f.write("\n".join(lines[-TAIL:]) + "\n")
        lines = runlog.read_text(errors="replace").splitlines() if runlog.is_file() else []
        f.write(f"==== make (last {TAIL} of {len(lines)} lines)\n" + "\n".join(lines[-TAIL:]) + "\n")


def versions():
    found = []
    for tool, flag in (("openroad", "-version"), ("yosys", "-V"), ("iverilog", "-V")):
        run = subprocess.run([tool, flag], capture_output=True, text=True)
        if run.returncode or not run.stdout.strip():
            fail(f"{tool} {flag} failed")
        line = run.stdout.strip().splitlines()[0]
        found.append(line if line.lower().startswith(tool) or tool == "iverilog" else f"{tool} {line}")
    return ", ".join(found)


def record(path, cmd, stamp, commit, seconds, sim_seconds, violations, slacks, metrics, nets, png):
    config = read(ROOT / "flow/config.mk")
    floorplan = [re.search(rf"^export {key}\s*=\s*(\S+)", config, re.M) for key in ("CORE_UTILIZATION", "CORE_MARGIN")]
    if not all(floorplan):
        fail("flow/config.mk sets no CORE_UTILIZATION or CORE_MARGIN")
    floorplan = [m.group(1) for m in floorplan]
    worst = lambda c, check, title: f"{slacks[(c, check, title)][4]:.4f}"
    row = lambda c: (f"| {c} | {worst(c, 'setup', 'reg to reg')} | {worst(c, 'setup', 'from registers')} "
                     f"| {worst(c, 'setup', 'async')} | {worst(c, 'hold', 'reg to reg')} "
                     f"| {worst(c, 'hold', 'all paths')} |")
    ends = lambda c, check, title: f"`{slacks[(c, check, title)][2]}` to `{slacks[(c, check, title)][3]}`"
    net_row = lambda c: (f"| {c} | {nets[c][0]['failures']} | {nets[c][0]['unknown_outputs']} "
                         f"| {nets[c][1]:.4f} | {nets[c][2]} |")
    lines = [
        "# The wake-up sequencer through the kit's stock OpenROAD flow",
        "",
        f"Generated by `{cmd}` on {stamp}, at commit {commit}; rerun it to renew this page.",
        f"Tools: {versions()}.",
        "",
        "The flow (OpenROAD-flow-scripts, platform ihp-sg13g2) builds `rtl/seq.sv` with `flow/config.mk`",
        "and the constraints `flow/seq.sdc`: clk at 200 kHz, slow (1.08 V, 125 C) and fast (1.32 V, -40 C)",
        "corners in one session, a 5 % derate early and late, parasitics extracted after routing, reset-to-Q",
        f"arcs timed. It is floorplanned as a macro inside the IP: the core sized by CORE_UTILIZATION {floorplan[0]}",
        f"with a {floorplan[1]} um margin, Metal1 rails and Metal4 straps as its power pins (`flow/pdn.tcl`), no",
        "TopMetal ring.",
        "",
        "Slacks in ns, each corner's worst; the rows judge the worse corner.",
        "",
        "| corner | setup, reg to reg | setup, from registers (rows: setup) | en and trim, 20 ns bound (row: async) "
        "| hold, reg to reg | hold, all paths (row: hold) |",
        "|---|---|---|---|---|---|",
        row("slow"),
        row("fast"),
        "",
        "From registers: to registers and to the clocked outputs (chop_en, ck, ready and their complements,",
        "5 ns budget outside). En and trim: every path from them against their 20 ns bound, en's clears",
        "through the flops to the clocked outputs and bias_en and trim_q through gates (no clk relation).",
        f"Worst paths at slow: setup {ends('slow', 'setup', 'from registers')}, "
        f"en and trim {ends('slow', 'setup', 'async')}; hold at fast {ends('fast', 'hold', 'all paths')}.",
        "",
        "The final netlist through the sequencer's bench and reset test (`tb/seq_tb.sv`, Icarus with the",
        "kit's cell models and the flow's SDF of each corner, written by OpenSTA from the final database):",
        "",
        "| corner | failures | unknown outputs | largest clk to output (ns) | SDF lines changed for Icarus |",
        "|---|---|---|---|---|",
        net_row("slow"),
        net_row("fast"),
        "",
        "| figure | value |",
        "|---|---|",
        f"| routing violations (detailed router) | {violations} |",
        f"| standard cells (no fill) | {int(metrics['finish__design__instance__count__stdcell'])} |",
        f"| standard-cell area | {float(metrics['finish__design__instance__area__stdcell']):.1f} um2 |",
        f"| core area | {float(metrics['finish__design__core__area']):.1f} um2 |",
        f"| die area | {float(metrics['finish__design__die__area']):.1f} um2 |",
        f"| flow wall time (2 threads) | {seconds:.0f} s |",
        f"| netlist simulations' wall time (Icarus, both corners) | {sim_seconds:.1f} s |",
        "",
    ]
    if png:
        rel = os.path.relpath(png, path.parent)
        lines += [f"![The routed sequencer]({rel})", ""]
    path.write_text("\n".join(lines))


def main():
    ap = argparse.ArgumentParser(description="Build the wake-up sequencer with the kit's stock OpenROAD "
                                             "flow and run its netlist through the sequencer's bench.")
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
    # Outside the tree, on a short path for yosys-abc
    home = Path(tempfile.mkdtemp(prefix="seq_flow.", dir="/tmp"))
    work = home / "work"
    sim = home / "netsim"
    design = Path("ihp-sg13g2/seq/base")
    runlog = home / "make.log"
    status = 1
    flat = home / "flat"  # reports/, logs/, results/ of this design
    try:
        t0 = time.monotonic()
        with open(runlog, "w") as log:
            rc = subprocess.run(["bash", str(ROOT / "flow/run.sh"), str(work)], cwd=ROOT,
                                stdout=log, stderr=subprocess.STDOUT).returncode
        seconds = time.monotonic() - t0
        flat.mkdir()
        for kind in ("reports", "logs", "results"):
            (flat / kind).symlink_to(work / kind / design)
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
        t1 = time.monotonic()
        nets = netlist_runs(flat, sim)
        sim_seconds = time.monotonic() - t1
        for c in CORNERS:
            for check, title in SECTIONS:
                p = slacks[(c, check, title)]
                print(f"seq_flow: {check} at {c}, {title}: {p[4]:.4f} ns ({p[2]} to {p[3]})")
        for c in CORNERS:
            counts, delay, edits = nets[c]
            print(f"seq_flow: netlist at {c}: failures {counts['failures']}, unknown outputs "
                  f"{counts['unknown_outputs']}, outputs at most {delay:.4f} ns after clk, {edits} SDF lines "
                  "changed for Icarus")
        print(f"seq_flow: core {float(metrics['finish__design__core__area']):.1f} um2, "
              f"die {float(metrics['finish__design__die__area']):.1f} um2; Icarus took {sim_seconds:.1f} s; "
              f"reports in {out}")
        # Setup from the registers to registers and clocked outputs. En and trim against their bound.
        setup = min(slacks[(c, "setup", "from registers")][4] for c in CORNERS)
        hold = min(slacks[(c, "hold", "all paths")][4] for c in CORNERS)
        async_ = min(slacks[(c, "setup", "async")][4] for c in CORNERS)
        print(f"route_violations = {violations}")
        print(f"setup_slack_ns = {setup:.4f}")
        print(f"hold_slack_ns = {hold:.4f}")
        print(f"async_slack_ns = {async_:.4f}")
        print(f"die_area_um2 = {float(metrics['finish__design__die__area']):.2f}")
        print(f"cells = {int(metrics['finish__design__instance__count__stdcell'])}")
        print(f"area_um2 = {float(metrics['finish__design__instance__area__stdcell']):.2f}")
        for name in tb.FIGURES:
            print(f"net_{name} = {max(nets[c][0][name] for c in CORNERS)}")
            for c in CORNERS:
                print(f"net_{name}_{c} = {nets[c][0][name]}")
        png = Path(args.png).resolve() if args.png else None
        if png:
            gds = flat / "results/6_final.gds"
            if not gds.is_file():
                fail(f"missing {gds}")
            lyp = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2/sg13g2.lyp"
            draw = subprocess.run(["klayout", "-b", "-r", str(ROOT / "tools/layout_png.py"), "-rd", f"gds={gds}",
                                   "-rd", f"png={png}", "-rd", f"lyp={lyp}", "-rd", "width=400", "-rd", "text=false",
                                   "-rd", "max_bytes=100000"],
                                  capture_output=True, text=True)
            # Read the script's last line, since klayout exits with 0 where the script refuses an
            # oversized picture.
            drawn = re.search(r"^layout_png: .* bytes\) from ", draw.stdout, re.M)
            if draw.returncode or not png.is_file() or not drawn:
                fail(f"klayout could not draw the layout:\n{draw.stdout}{draw.stderr}")
            print(draw.stdout.strip())
        if args.record:
            cmd = "python3 benches/seq_flow.py " + " ".join(sys.argv[1:])
            stamp = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
            record(Path(args.record).resolve(), cmd, stamp, git_commit(), seconds, sim_seconds, violations,
                   slacks, metrics, nets, png)
            print(f"seq_flow: wrote {args.record}")
        status = 0
    except Failed as e:
        print(f"seq_flow: FAILED: {e}", file=sys.stderr)
    finally:
        if flat.is_dir():
            copy_out(flat, out, runlog, sim)
        if args.keep:
            print(f"seq_flow: kept {home}")
        else:
            shutil.rmtree(home, ignore_errors=True)
    return status


if __name__ == "__main__":
    sys.exit(main())

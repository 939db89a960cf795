import math
import os
import re
import subprocess
import sys
from pathlib import Path

import deck

GAINS = (100, 20, 10, 5, 2, 1)     # solved from the most stable down, so a neighbour is at hand
TEMPLATE = Path(__file__).with_name("stability_gain.sp")
KCL_UV, FORCE_MV, OUT_V = 20.0, 1.0, 0.1   # the stability bench's checks of its .op
BREAK_UV = 20.0          # and the break's own DC equation, out = net
HELP = {0: "the stability bench's solver", 1: "source stepping alone", 2: ".nodeset"}


def number(text, name):
    m = re.search(rf"(?m)^{name} = (\S+)\s*$", text)
    try:
        return float(m[1]) if m else None
    except ValueError:
        return None


def op_path(text):
    """How ngspice reached the first .op of the log (the notes before the deck's first echo)."""
    head = text.split("\ngain = ", 1)[0]
    for what, pattern in (("ngspice's transient fallback", r"Transient op finished successfully"),
                          ("source stepping", r"[Ss]ource stepping completed|Supplies reduced to +100"),
                          ("true gmin stepping", r"True gmin stepping completed"),
                          ("gmin stepping", r"Dynamic gmin stepping completed")):
        if re.search(pattern, head):
            return what
    return "Newton"


def gain_margin(rows):
    """(f, -|L| in dB) where the phase first reaches -180 deg, interpolated in log f, or None."""
    for (f0, db0, ph0), (f1, db1, ph1) in zip(rows, rows[1:]):
        if ph1 <= -180 < ph0:
            w = (-180 - ph0) / (ph1 - ph0)
            return 10 ** (math.log10(f0) + w * math.log10(f1 / f0)), -(db0 + w * (db1 - db0))
    return None


def nodesets(raw):
    """.nodeset lines for the node voltages of an ascii .op rawfile."""
    lines = Path(raw).read_text().split("\n")
    n = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
    at = lines.index("Variables:")
    names = [lines[at + 1 + k].split("\t")[2] for k in range(n)]
    at = lines.index("Values:")
    values = [float(lines[at + 1 + k].split()[-1]) for k in range(n)]
    out = []
    for name, value in zip(names, values):
        m = re.fullmatch(r"v\((.+)\)", name)
        # Skip the devices' internal nodes, and the network's, which differ between gains.
        if m and "#" not in m[1] and not m[1].startswith("xnet."):
            out.append(f".nodeset v({m[1]})={value:.12g}")
    return out


def run(top, gain, help_, extra=()):
    folder = top / f"g{gain}_{['plain', 'source', 'nodeset'][help_]}"
    path = deck.write(TEMPLATE, folder, {"gain": gain, "ophelp": help_})
    text = path.read_text()
    if extra:
        text = text[:text.rindex(".end")] + "\n".join(extra) + "\n.end\n"
        path.write_text(text)
    log = path.with_suffix(".log")
    with open(log, "w") as out:
        code = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    r = {"folder": folder, "log": text, "code": code, "path": op_path(text)}
    for name in ("out_op_v", "op_kcl_uv", "op_force_mv", "op_break_uv", "net_op_v", "inn_op_v",
                 "ga_op_v", "l0_db", "crossover_khz", "pm_deg", "di_crossover_khz", "di_pm_deg",
                 "op_solved"):
        r[name] = number(text, name)
    vcm = 1.0
    if any(r[name] is None for name in ("out_op_v", "op_kcl_uv", "op_force_mv", "op_break_uv")):
        r["why"] = "no .op (ngspice found none)"
    elif r["op_break_uv"] > BREAK_UV:
        r["why"] = (f"refused, no DC solution: net {r['net_op_v']:.3g} V against out "
                    f"{r['out_op_v']:.4g} V across the 1 MH break")
    elif r["op_kcl_uv"] > KCL_UV or r["op_force_mv"] > FORCE_MV or abs(r["out_op_v"] - vcm) > OUT_V:
        r["why"] = (f"refused, another DC state: out {r['out_op_v']:.4g} V, inn {r['inn_op_v']:.4g} V, "
                    f"ga {r['ga_op_v']:.4g} V (forcing {r['op_force_mv']:.4g} mV, network "
                    f"{r['op_kcl_uv']:.4g} uV)")
    elif r["op_solved"] != 1 or r["pm_deg"] is None or r["di_pm_deg"] is None:
        r["why"] = "solved, but the deck gave no figure (see its log)"
    else:
        r["why"] = None
    return r


def main():
    top = Path(os.environ.get("SIGNOFF_DIR", "."))
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    view = "extracted" if re.search(r"(?m)^\* front, extracted", netlist) else "schematic"
    print(f"stability_gain: front is the {view} netlist")
    solved, tried = {}, {}
    for gain in GAINS:
        r = run(top, gain, 0)
        tried[gain] = [f"{HELP[0]} ({r['path']}): {r['why'] or 'solved'}"]
        if r["why"] is None:
            solved[gain] = (0, r)
    # Where the bench's own solver fails, try source stepping alone, then Newton from a .nodeset of
    # every node of the nearest gain solved. Each result passes the same checks.
    for gain in [g for g in GAINS if g not in solved]:
        r = run(top, gain, 1)
        tried[gain].append(f"{HELP[1]}: {r['why'] or 'solved'}")
        if r["why"] is None:
            solved[gain] = (1, r)
            continue
        if not solved:
            continue
        near = min(solved, key=lambda g: (abs(math.log(g / gain)), -g))
        r = run(top, gain, 2, nodesets(solved[near][1]["folder"] / "op_point.raw"))
        tried[gain].append(f"{HELP[2]} of every node from gain {near}, then {r['path']}: {r['why'] or 'solved'}")
        if r["why"] is None:
            solved[gain] = (2, r)
    missing = []
    for gain in sorted(GAINS):
        print(f"g{gain}_op: " + "; ".join(tried[gain]))
        if gain not in solved:
            print(f"stability_gain: no figure at gain {gain}: no .op passed the checks")
            missing.append(gain)
            continue
        help_, r = solved[gain]
        print(f"g{gain}_op_help = {help_}")
        for name in ("out_op_v", "op_kcl_uv", "op_force_mv", "op_break_uv", "l0_db", "crossover_khz", "pm_deg"):
            print(f"g{gain}_{name} = {r[name]:.6g}")
        for data, tag in (("loop_gain.dat", ""), ("loop_gain_di.dat", "di_")):
            rows = [[float(x) for x in l.split()] for l in (r["folder"] / data).read_text().split("\n") if l.strip()]
            rows = [(row[0], row[1], row[3]) for row in rows]
            # f in Hz, |L| in dB, phase in deg, for tools/plot_least_gain.py
            (top / f"loop_{tag}g{gain}.dat").write_text("".join(f"{f:.10g} {db:.10g} {ph:.10g}\n" for f, db, ph in rows))
            if tag:
                print(f"g{gain}_di_crossover_khz = {r['di_crossover_khz']:.6g}")
                print(f"g{gain}_di_pm_deg = {r['di_pm_deg']:.6g}")
            margin = gain_margin(rows)
            if margin:
                print(f"g{gain}_{tag}f180_khz = {margin[0] / 1e3:.6g}")
                print(f"g{gain}_{tag}gm_db = {margin[1]:.6g}")
            else:
                print(f"g{gain}_{tag}gm: the phase stays above -180 deg up to 1 GHz")
    for tag in ("", "di_"):
        stable = [g for g in sorted(GAINS) if all(h in solved and solved[h][1][f"{tag}pm_deg"] >= 60
                                                  for h in GAINS if h >= g)]
        if stable:
            print(f"least_gain_{tag}pm60 = {stable[0]}")
    if missing:
        sys.exit(f"stability_gain: no .op at gain {', '.join(map(str, missing))}")


if __name__ == "__main__":
    main()

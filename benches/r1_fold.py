import os
import re
import sys
from pathlib import Path

import numpy as np

import deck
import gwmeas as gm

OFFSET = Path(__file__).with_name("offset.sp")
HALF = 5e-6                    # ck's half period, 200 kHz clk divided by two
PERIOD = 2 * HALF
DIP_BEFORE = 100e-9            # the folding node's level "just before" an edge
DIP_AFTER = 500e-9             # the dip is looked for this long after the edge
DV = 1e-3                      # the gate error, V
GAIN = 100                     # closed-loop gain, offset.sp's (out - V_cm) / 100
SWING_MIN = 0.8                # ga, gb peak to peak, V (offset.sp)
OUT_NEAR = 0.1                 # out within this of V_cm, V (offset.sp)
# A gate error behind CH2 or CH3 reaches o1 as a square wave, and as DC only through what the edges
# leave behind. Each case puts 1 mV on one gate (device, gate net, role). nominal keeps the source at
# 0 V on XM3's gate, so the netlists differ by its value only.
CASES = {"nominal": ("XM3", "vbnc", "no gate moved"),
         "xm3": ("XM3", "vbnc", "NMOS cascode"),
         "xm1": ("XM1", "vbn", "NMOS sink"),
         "xm9": ("XM9", "x", "PMOS mirror")}
SAVED = ("v(out)", "v(ref)", "v(xdut.ga)", "v(xdut.gb)", "v(xdut.xop.d1)", "v(xdut.xop.d2)",
         "v(xdut.ck_h)", "v(xdut.xop.p1_b)", "v(xdut.xop.p2_b)", "v(xdut.xop.ca)", "v(xdut.xop.cb)")


def offset_control():
    """offset.sp's tran line, window start and period count, as the offset bench runs them."""
    text = OFFSET.read_text()
    for must in (".param code=8", ".param src_r=10k", "inn_r=10k", ".include rig.spice"):
        if must not in text:
            raise RuntimeError(f"{OFFSET.name}: no '{must}': the offset bench's circuit is not the one this bench knows")
    tran = re.findall(r"(?m)^tran\s.*$", text)
    window = re.search(r"(?m)^meas tran vo avg v\(out\) from=([\d.]+)u to=([\d.]+)u\s*$", text)
    if len(tran) != 1 or not window:
        raise RuntimeError(f"{OFFSET.name}: no single tran line or no 'meas tran vo avg v(out) from=..u to=..u'")
    start, stop = float(window[1]) * 1e-6, float(window[2]) * 1e-6
    count = round((stop - start) / PERIOD)
    if count < 1 or abs(start + count * PERIOD - stop) > 1e-12:
        raise RuntimeError(f"{OFFSET.name}: window {start * 1e6:g}..{stop * 1e6:g} us is not whole {PERIOD * 1e6:g} us periods")
    return tran[0], start, count


def fold_subckt(netlist):
    """The fold subcircuit's text in signoff's cell netlist."""
    m = re.search(r"(?ims)^\.subckt fold\b.*?^\.ends\b[^\n]*", Path(netlist).read_text())
    if not m:
        raise RuntimeError(f"{netlist}: no fold subcircuit")
    return m[0]


def gate_source(fold, device, net, dv):
    """fold's text with a source in series with device's gate: gate = net + dv."""
    out, found = [], 0
    for line in fold.split("\n"):
        words = line.split()
        if not words or words[0].upper() != device.upper():
            out.append(line)
            continue
        if len(words) < 5 or words[2] != net:
            raise RuntimeError(f"fold: {device}'s gate is {words[2] if len(words) > 2 else '?'}, not {net}")
        tap = f"{net}_r1_{device.lower()}"
        out.append(f"vr1_{device.lower()} {tap} {net} {dv:.6g}")
        out.append(" ".join(words[:2] + [tap] + words[3:]))
        found += 1
    if found != 1:
        raise RuntimeError(f"fold: {found} devices named {device}")
    return "\n".join(out)


def control(tran):
    vecs = " ".join(SAVED)
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      f"save {vecs}", tran, f"wrdata r1.dat {vecs}", "rusage all", ".endc"])


def write(folder, case, tran):
    """folder/run.sp, offset.sp with its own .control, on a netlist whose fold has the case's gate source."""
    netlist = os.environ["SIGNOFF_NETLIST"]
    device, net, _ = CASES[case]
    path = deck.write(OFFSET, folder, {})
    text = Path(netlist).read_text()
    fold = fold_subckt(netlist)
    cells = folder / "cells_r1.spice"
    cells.write_text(text.replace(fold, gate_source(fold, device, net, 0.0 if case == "nominal" else DV)))
    run = path.read_text()
    run, n_inc = re.subn(rf"(?m)^\.include {re.escape(netlist)}$", f".include {cells.name}", run)
    run, n_ctl = re.subn(r"(?ms)^\.control$.*?^\.endc$", lambda _: control(tran), run)
    if n_inc != 1 or n_ctl != 1:
        raise RuntimeError(f"{path}: {n_inc} netlist includes and {n_ctl} control blocks, one each expected")
    path.write_text(run)
    return path


def crossings(t, v, level):
    """Times where v crosses level (either way), interpolated, with the direction (+1 up, -1 down)."""
    s = np.where(v >= level, 1, -1)
    k = np.flatnonzero(s[:-1] != s[1:])
    times = t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    return times, np.sign(v[k + 1] - v[k])


def offset_uv(d, start, count):
    """(out - V_cm) / GAIN averaged over whole periods, in uV; refused on a dead circuit."""
    t = d["time"]
    w = t >= start
    for gate in ("v(xdut.ga)", "v(xdut.gb)"):
        if np.ptp(d[gate][w]) <= SWING_MIN:
            raise gm.Dead(f"{gate} swings {np.ptp(d[gate][w]):.3f} V, not more than {SWING_MIN} V")
        gm.require_chopping(t, d[gate], SWING_MIN, 2 * count, start)
    out = float(gm.period_averages(t, d["v(out)"], start, PERIOD, count).mean())
    ref = float(gm.period_averages(t, d["v(ref)"], start, PERIOD, count).mean())
    gm.require_near(out, ref, OUT_NEAR, "out against V_cm")
    return (out - ref) / GAIN * 1e6


def dips(d, start, count, vdd):
    """Each ck edge's direction, d1 and d2 drops and CH2 and input-chopper delays, in V and s."""
    t = d["time"]
    edges, dirs = crossings(t, d["v(xdut.ck_h)"], vdd / 2)
    keep = (edges >= start - 0.1 * HALF) & (edges < start + count * PERIOD - 0.1 * HALF)
    edges, dirs = edges[keep], dirs[keep]
    if len(edges) != 2 * count or np.any(np.abs(np.diff(edges) - HALF) > 0.01 * HALF):
        raise gm.Dead(f"ck: {len(edges)} edges in the window ({', '.join(f'{e * 1e6:.3f}' for e in edges)} us), "
                      f"{2 * count} expected {HALF * 1e6:g} us apart")
    if edges[-1] + DIP_AFTER > t[-1]:
        raise gm.Dead(f"the data end at {t[-1] * 1e6:.3f} us, before the last edge's dip window")
    w = t >= start
    levels = {"v(xdut.xop.p1_b)": vdd / 2, "v(xdut.xop.p2_b)": vdd / 2}
    levels.update({c: 0.5 * (d[c][w].min() + d[c][w].max()) for c in ("v(xdut.xop.ca)", "v(xdut.xop.cb)")})
    times = {g: crossings(t, d[g], level)[0] for g, level in levels.items()}

    def late_edge(e, nodes, what):
        late = []
        for g in nodes:
            inside = times[g][(times[g] >= e) & (times[g] <= e + DIP_AFTER)]
            if len(inside) != 1:
                raise gm.Dead(f"{what}: {g} crosses the middle of its swing {len(inside)} times within "
                              f"{DIP_AFTER * 1e9:g} ns of the ck edge at {e * 1e6:.3f} us, once expected")
            late.append(inside[0])
        return max(late)

    found = {}
    for e, direction in zip(edges, dirs):
        ch2 = late_edge(e, ("v(xdut.xop.p1_b)", "v(xdut.xop.p2_b)"), "CH2")
        # The later of ca and cb is the input chopper's make edge (break-before-make).
        chin = late_edge(e, ("v(xdut.xop.ca)", "v(xdut.xop.cb)"), "input chopper")
        drops = []
        for node in ("v(xdut.xop.d1)", "v(xdut.xop.d2)"):
            before = float(np.interp(e - DIP_BEFORE, t, d[node]))
            drops.append([before - least_after(t, d[node], e, e + DIP_AFTER)[0],
                          least_after(t, d[node], e, e + DIP_AFTER)[1] - e,
                          before - least_after(t, d[node], e, chin)[0] if ch2 < chin else None])
        found[float(e)] = (int(direction), drops[0], drops[1], ch2 - e, chin - e)
    return found


def least_after(t, v, t0, t1):
    """The least value of the piecewise-linear v on [t0, t1] and its time."""
    w = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[w], [t1]))
    vw = np.concatenate(([np.interp(t0, t, v)], v[w], [np.interp(t1, t, v)]))
    k = int(np.argmin(vw))
    return float(vw[k]), float(tw[k])


def print_dips(found):
    for e, (direction, d1, d2, _, _) in found.items():
        label = f"t{round(e * 1e6):03d}"
        print(f"ck_{label}_dir = {direction}")
        print(f"dip_d1_{label}_mv = {d1[0] * 1e3:.2f}")
        print(f"dip_d2_{label}_mv = {d2[0] * 1e3:.2f}")
    for k, node in ((1, "d1"), (2, "d2")):
        drop, at, _ = max((v[k] for v in found.values()), key=lambda x: x[0])
        print(f"dip_{node}_mv = {drop * 1e3:.2f}")
        print(f"dip_{node}_at_ns = {at * 1e9:.1f}")
    print(f"ch2_delay_ns = {max(v[3] for v in found.values()) * 1e9:.1f}")
    print(f"chin_delay_ns = {max(v[4] for v in found.values()) * 1e9:.1f}")
    # Drops before the input chopper's later edge, so that a dip at CH2's edge is told from one at
    # the input chopper's.
    for k, node in ((1, "d1"), (2, "d2")):
        early = [v[k][2] for v in found.values()]
        if None in early:
            print(f"dip_early_{node}: no figure: CH2's edge does not come before the input chopper's later edge")
        else:
            print(f"dip_early_{node}_mv = {max(early) * 1e3:.2f}")


def nominal_models():
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if re.search(r"(?im)^\.lib\s.*_mismatch\s*$", header):
        raise gm.Dead("the header loads mismatch models (a sample): this check is on nominal devices")


def bench(cases):
    nominal_models()
    tran, start, count = offset_control()
    top = Path(os.environ.get("SIGNOFF_DIR", "."))
    decks = {case: write(top / case, case, tran) for case in cases}
    deck.run_all(list(decks.values()))
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = {case: gm.read_wrdata(decks[case].parent / "r1.dat") for case in cases}
    vos = {}
    for case in cases:
        try:
            vos[case] = offset_uv(data[case], start, count)
        except gm.Dead as e:
            raise gm.Dead(f"{case}: {e}") from None
    for case, v in vos.items():
        print(f"vos_{case}_uv = {v:.3f}")
    for case, v in vos.items():
        if case != "nominal":
            print(f"shift_{case}_uv = {v - vos['nominal']:.3f}")
    try:
        print_dips(dips(data["nominal"], start, count, vdd))
    except gm.Dead as e:
        raise gm.Dead(f"nominal: {e}") from None


if __name__ == "__main__":
    modes = {"shift": list(CASES), "dip": ["nominal"]}
    if len(sys.argv) != 2 or sys.argv[1] not in modes:
        sys.exit(f"usage: r1_fold.py {'|'.join(modes)}")
    try:
        bench(modes[sys.argv[1]])
    except gm.Dead as e:
        print(f"r1 {sys.argv[1]}: no figure: {e}")
        sys.exit(1)
    except (ValueError, KeyError, RuntimeError) as e:
        print(f"r1 {sys.argv[1]}: failed: {e}")
        sys.exit(1)

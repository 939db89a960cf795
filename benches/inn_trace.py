import argparse
import datetime
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

import deck
import gwmeas as gm
import iin

Q_CAP = 10e-15           # charge meter, 1 pA over 80 us reads 8 mV
PERIOD = iin.PERIOD
START = iin.METER_START  # 217.5 us, between edges
COUNT = iin.COUNT
AGREE = 0.5e-12          # estimators agree within a quarter of the 2 pA resolution
SHOWN = 0.01e-12         # a terminal below this carries no DC worth a row
PATHS = {"chop_in": "xdut.xop.xfront.xchop", "pair": "xdut.xop.xfront.xpair", "gainnet": "xnet"}
# (tolerance scale, method, stop). gear runs two windows so that settling shows, and under trap the
# trapezoid average of a sampled current is its charge.
RUNS = {"gear": (1.0, "gear", 380e-6), "half": (0.5, "gear", 300e-6), "trap": (1.0, "trap", 300e-6)}
NODES = ("inn", "in", "cm", "g1", "g2", "ip", "inp")   # the chopper's nodes, in the path's order
INTERNAL = ("ip", "in", "g1", "g2", "cm", "tail", "d1", "d2", "vbp", "vbpc")


def instrument(text, subckt, meters):
    """An ammeter and a charge meter at every terminal inside subckt, each added to meters."""
    out, inside, found = [], False, False
    for line in text.split("\n"):
        w = line.split()
        low = [x.lower() for x in w]
        if low[:2] == [".subckt", subckt]:
            inside = found = True
        elif inside and low[:1] == [".ends"]:
            inside = False
        elif inside and w and w[0][0] in "xX":
            plain = [x for x in w[1:] if "=" not in x]
            nodes, model = plain[:-1], plain[-1]
            params = [x for x in w[1:] if "=" in x]
            new = []
            for k, node in enumerate(nodes):
                # Copy the ammeter's current into 10 fF, so that ngspice integrates it with the same
                # formula and time steps as every capacitor in the circuit.
                tag = f"{w[0].lower()}_{k}"
                out += [f"vam_{tag} {node} n_{tag} 0", f"fq_{tag} 0 q_{tag} vam_{tag} 1",
                        f"cq_{tag} q_{tag} 0 {Q_CAP}"]
                meters.append((subckt, w[0].lower(), k, node.lower()))
                new.append(f"n_{tag}")
            line = " ".join([w[0], *new, model, *params])
        out.append(line)
    if not found:
        raise RuntimeError(f"inn_trace: no subcircuit {subckt} to instrument")
    return "\n".join(out)


def meter_name(m):
    sub, inst, k, _ = m
    return f"v({PATHS[sub]}.q_{inst}_{k})"


def write_deck(folder, tol, method, tstop):
    """The iin deck at 1.0 V, committed code, instrumented; returns (deck path, meters)."""
    meters = []
    path = deck.write(iin.TEMPLATE, folder, {"vcm": 1.0, "code": iin.committed_code()}, tol)
    text = path.read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    if not re.search(r"(?im)^\.subckt chop_in\s", cells):
        raise RuntimeError("inn_trace: $SIGNOFF_NETLIST has no chop_in: the bench meters front's devices "
                           "in its schematic, so run it with --schematic")
    for name in ("chop_in", "pair"):
        cells = instrument(cells, name, meters)
    (path.parent / "cells_instr.spice").write_text(cells)
    inc = f".include {os.environ['SIGNOFF_NETLIST']}"
    if inc not in text:
        raise RuntimeError("inn_trace: the deck does not include $SIGNOFF_NETLIST")
    text = instrument(text.replace(inc, ".include cells_instr.spice"), "gainnet", meters)
    if method != "gear":
        text = text.replace("method=gear", f"method={method}")
    names = ["i(vinp)", "i(vinn)", "v(qinp)", "v(qinn)", "v(emf)", "v(ex)", "v(ref)", "v(out)",
             "v(inn)", "v(inp)", "v(xdut.ga)", "v(xdut.gb)"]
    names += [f"v(xdut.xop.{n})" if n in ("cm", "vbp", "vbpc", "d1", "d2") else
              f"v(xdut.xop.xfront.{'xchop.' if n in ('ip', 'in') else ''}{n})" for n in INTERNAL]
    names += [meter_name(m) for m in meters]
    vecs = " ".join(names)
    edits = [(r"(?m)^save .*$", f"save {vecs}"), (r"(?m)^wrdata iin\.dat .*$", f"wrdata iin.dat {vecs}"),
             (rf"(?m)^{re.escape(iin.tran_line(iin.T_STOP))}$", f"tran 10n {tstop * 1e6:.6g}u 200u 100n")]
    for pattern, repl in edits:
        text, n = re.subn(pattern, repl, text)
        if n != 1:
            raise RuntimeError(f"inn_trace: the iin deck no longer has one line matching {pattern}")
    if "method=gear" in text and method != "gear" or f"method={method}" not in text:
        raise RuntimeError(f"inn_trace: could not set method={method}")
    path.write_text(text)
    return path, meters


def cg_deck(folder, bias):
    """.ac of the input pair alone at the given bias: differential drive on g1, g2."""
    folder.mkdir(parents=True, exist_ok=True)
    text = "\n".join([
        "pair: differential gate capacitance at the iin run's bias (inn_trace)",
        f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
        f"vdda vdda 0 {os.environ['SIGNOFF_VDD']}",
        *(f"v{n} {n} 0 {bias[n]:.9g}" for n in ("vbp", "vbpc", "d1", "d2")),
        f"vg1 g1 0 dc {bias['g']:.9g} ac 1", f"vg2 g2 0 dc {bias['g']:.9g} ac 1 180",
        "xp vdda g1 g2 d1 d2 vbp vbpc tail pair",
        ".control", "ac lin 1 100k 100k", "let cg = imag(-i(vg1))/(2*pi*100k)",
        'echo "cg_f = $&cg"', ".endc", ".end", ""])
    path = folder / "run.sp"
    path.write_text(text)
    return path


def off_edges(t, gates, t0, t1):
    """Times between t0 and t1 where a gate rises through its midpoint and its switches open."""
    found = []
    m = (t >= t0) & (t <= t1)
    for v in gates:
        vw = v[m]
        mid = 0.5 * (vw.min() + vw.max())
        k = np.flatnonzero((vw[:-1] < mid) & (vw[1:] >= mid))   # both gates high for ~70 ns, then one falls
        found.append(t[m][k])
    return np.sort(np.concatenate(found))


class Run:
    def __init__(self, folder, meters):
        self.d = gm.read_wrdata(folder / "iin.dat")
        self.t = self.d["time"]
        self.meters = meters

    def meter(self, name, start=START, count=COUNT):
        return float(gm.meter_averages(self.t, Q_CAP * self.d[name], start, PERIOD, count).mean())

    def trapz(self, name, start=iin.T_AVG, count=COUNT):
        return float(gm.period_averages(self.t, self.d[name], start, PERIOD, count).mean())

    def electrode(self, start=START, count=COUNT):
        return float(gm.source_averages(self.t, self.d["v(emf)"], self.d["v(ex)"], *iin.ELECTRODE,
                                        start, PERIOD, count).mean())

    def dc(self):
        return {m: self.meter(meter_name(m)) for m in self.meters}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--out")
    a = ap.parse_args()
    top = Path(os.environ.get("SIGNOFF_DIR", "."))
    built = {k: write_deck(top / k, *v) for k, v in RUNS.items()}
    deck.run_all([p for p, _ in built.values()])
    runs = {k: Run(p.parent, m) for k, (p, m) in built.items()}
    g = runs["gear"]
    gm.require_chopping(g.t, g.d["v(xdut.ga)"], 1.0, 2 * COUNT, iin.T_AVG)
    gm.require_near(g.trapz("v(out)"), g.trapz("v(ref)"), 0.1, "gear: out against V_cm")

    fig = {}
    for k, r in runs.items():
        fig[f"{k}_meter_inp"] = r.meter("v(qinp)")
        fig[f"{k}_meter_inn"] = r.meter("v(qinn)")
        fig[f"{k}_trapz_inp"] = r.trapz("i(vinp)")
        fig[f"{k}_trapz_inn"] = r.trapz("i(vinn)")
        fig[f"{k}_electrode_inp"] = r.electrode()
    fig["gear2_meter_inp"] = g.meter("v(qinp)", START + COUNT * PERIOD)
    fig["gear2_meter_inn"] = g.meter("v(qinn)", START + COUNT * PERIOD)
    fig["gear2_trapz_inp"] = g.trapz("i(vinp)", iin.T_AVG + COUNT * PERIOD)
    fig["gear2_trapz_inn"] = g.trapz("i(vinn)", iin.T_AVG + COUNT * PERIOD)
    fig["gear2_electrode_inp"] = g.electrode(START + COUNT * PERIOD)

    # Switched-capacitor estimate 2 f C_g dV, dV 20 ns before each switch opens, C_g from .ac
    x = "v(xdut.xop.xfront.xchop."
    edges = off_edges(g.t, (g.d["v(xdut.ga)"], g.d["v(xdut.gb)"]), START, START + COUNT * PERIOD)
    if edges.size != 2 * COUNT:
        raise gm.Dead(f"ga, gb: {edges.size} opening edges in {COUNT} periods, not {2 * COUNT}")
    before = edges - 20e-9
    dv = float(np.mean(np.interp(before, g.t, g.d[x + "in)"]) - np.interp(before, g.t, g.d[x + "ip)"])))
    bias = {n: g.trapz(f"v(xdut.xop.{n})") for n in ("vbp", "vbpc", "d1", "d2")}
    bias["g"] = g.trapz("v(ref)")
    cg_path = cg_deck(top / "cg", bias)
    deck.run_all([cg_path])
    m = re.search(r"cg_f = (\S+)", cg_path.with_suffix(".log").read_text())
    if not m:
        raise RuntimeError("inn_trace: the .ac run printed no cg_f")
    cg = float(m[1])
    fig["dv_edge_uv"] = dv * 1e6
    fig["cg_pf"] = cg * 1e12
    fig["switched_cap_pa"] = 2 / PERIOD * cg * dv * 1e12

    for k, v in fig.items():
        scale = 1 if k in ("dv_edge_uv", "cg_pf", "switched_cap_pa") else 1e12
        print(f"{k}{'' if k.endswith(('_uv', '_pf', '_pa')) else '_pa'} = {v * scale:.3f}")
    if a.out:
        Path(a.out).write_text(record(runs, fig))


def corner():
    """The corner and temperature of signoff's header ('* tt' and '.temp 27')."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    name = re.match(r"\*\s*(.+)", text)
    temp = re.search(r"(?m)^\.temp\s+(\S+)", text)
    if not name or not temp:
        raise RuntimeError("inn_trace: signoff's header names no corner or temperature")
    return f"corner {name[1].strip()}, {temp[1]} C"


def record(runs, fig):
    p = lambda v: f"{v * 1e12:+.3f}"
    gear, trap = runs["gear"].dc(), runs["trap"].dc()
    meters = runs["gear"].meters
    chop = [m for m in meters if m[0] in ("chop_in", "pair")]
    cmd = "make inn-trace (signoff sim signoff/gwalen.toml inn_trace --corner tt: python3 benches/inn_trace.py)"
    L = ["# Input current traced device by device (design review R18)", "",
         f"Written by benches/inn_trace.py, run by `{cmd}`, on {datetime.date.today().isoformat()}.",
         f"Figures from the schematic netlists ({corner()}, V_cm = 1.0 V, committed trim code {iin.committed_code()}): "
         "the iin bench's deck with a 0 V ammeter and a charge meter at every terminal of chop_in, the pair and the network.",
         "", "## Each pin by each estimator, pA (positive into the IP)", "",
         "| run | charge meter inp | charge meter inn | trapezoid of ammeter inp | trapezoid of ammeter inn | electrode's current at inp |",
         "|---|---|---|---|---|---|"]
    us = lambda a, n=1: f"{(a + (n - 1) * COUNT * PERIOD) * 1e6:g}-{(a + n * COUNT * PERIOD) * 1e6:g} us"
    label = {"gear": f"gear, deck tolerances, {us(START)}", "gear2": f"gear, deck tolerances, {us(START, 2)}",
             "half": "gear, tolerances halved", "trap": "trap, deck tolerances"}
    for k in ("gear", "gear2", "half", "trap"):
        L.append(f"| {label[k]} | {p(fig[f'{k}_meter_inp'])} | {p(fig[f'{k}_meter_inn'])} | "
                 f"{p(fig[f'{k}_trapz_inp'])} | {p(fig[f'{k}_trapz_inn'])} | {p(fig[f'{k}_electrode_inp'])} |")
    L += ["", f"The trapezoid averages are over {us(iin.T_AVG)} (and {us(iin.T_AVG, 2)}); the meters and the "
          f"electrode over {us(START)} (and {us(START, 2)}), read between the chopping edges.", "",
          "## Terminals that carry DC, pA (charge meters; positive from the node into the device)", "",
          "| node | device terminal | gear | trap |", "|---|---|---|---|"]
    for node in NODES:
        on = [m for m in chop if m[3] == node]
        total_g, total_t = sum(gear[m] for m in on), sum(trap[m] for m in on)
        for mt in sorted(on, key=lambda m: -abs(gear[m])):
            if abs(gear[mt]) >= SHOWN or abs(trap[mt]) >= SHOWN:
                L.append(f"| {node} | {mt[0]}.{mt[1]} ({mt[2]}) | {p(gear[mt])} | {p(trap[mt])} |")
        L.append(f"| {node} | all its terminals | {p(total_g)} | {p(total_t)} |")
    rg = [m for m in meters if m[0] == "gainnet" and m[1] == "xrg" and m[2] == 0][0]
    rf = [m for m in meters if m[0] == "gainnet" and m[1] == "xf11" and m[2] == 1][0]
    L += [f"| fb (network) | into fb: Rg from ref, Rf from out | {p(-gear[rg])}, {p(-gear[rf])} | "
          f"{p(-trap[rg])}, {p(-trap[rf])} |",
          "", f"(n) is the terminal's place in the instance line. Terminals under {SHOWN * 1e12:.2f} pA in both "
          "runs are left out; a node's sum leaves out its ideal wiring capacitors, which carry no DC.", ""]
    L += ["## Conclusion", ""] + conclusion(fig, gear, chop) + [""]
    return "\n".join(L)


def conclusion(fig, gear, chop):
    meters = [fig[f"{k}_meter_{pin}"] for k in ("gear", "gear2", "half", "trap") for pin in ("inn",)]
    inp = [fig[f"{k}_meter_inp"] for k in ("gear", "gear2", "half", "trap")]
    elec = [fig[f"{k}_electrode_inp"] for k in ("gear", "gear2", "half", "trap")]
    spread = max(max(meters) - min(meters), max(inp) - min(inp))
    agree_e = max(abs(a - b) for a, b in zip(inp, elec))
    trap_ok = abs(fig["trap_trapz_inn"] - fig["trap_meter_inn"]) < AGREE
    art = fig["gear_trapz_inn"] - fig["gear_meter_inn"]
    cm = sum(gear[m] for m in chop if m[3] == "cm" and m[1] == "xr1")
    sink = fig["gear_meter_inn"] + fig["gear_meter_inp"]
    ok = spread < AGREE and agree_e < AGREE and trap_ok
    out = []
    if not ok:
        out.append(f"NOT resolved: the meters spread by {spread * 1e12:.2f} pA over the runs, stand "
                   f"{agree_e * 1e12:.2f} pA from the electrode's current, or trap's trapezoid average "
                   "disagrees with its meter: no conclusion is drawn from this run.")
        return out
    out.append(
        f"- The DC current at inn is {fig['gear_meter_inn'] * 1e12:+.2f} pA (into the IP) and at inp "
        f"{fig['gear_meter_inp'] * 1e12:+.2f} pA: a differential current between the pins, "
        f"their sum {sink * 1e12:+.3f} pA to the supplies. The charge meters agree within {spread * 1e12:.3f} pA over "
        f"the deck's tolerances, halved tolerances, method=trap and a second window, and the inp meter "
        f"agrees with the electrode's own current within {agree_e * 1e12:.3f} pA.")
    out.append(
        f"- The {fig['gear_trapz_inn'] * 1e12:+.1f} pA that the trapezoid average of the gear run's ammeter "
        f"reads at inn ({art * 1e12:+.1f} pA off the meter; {fig['half_trapz_inn'] * 1e12:+.1f} pA with "
        "the tolerances halved) is an artefact of the estimator: under gear with changing steps, "
        "the capacitors' currents do not add up to their charge by the trapezoid rule. With "
        f"method=trap the same average reads {fig['trap_trapz_inn'] * 1e12:+.2f} pA, as its meter does.")
    # Match the name's stem, since a switch is one device or several units (xm2a, xm2b, ...).
    at = lambda node, insts: sum(gear[m] for m in chop if m[3] == node and m[0] == "chop_in"
                                 and re.fullmatch(r"(" + "|".join(insts) + r")[a-z]?", m[1]))
    gates = sum(abs(gear[m]) for m in chop if m[0] == "pair" and m[2] == 1)
    wells = sum(gear[m] for m in chop if m[0] == "chop_in" and m[2] == 3)
    out.append(
        f"- Path: inn to XR3 (rppd) {at('inn', ('xr3',)) * 1e12:+.3f} pA; in to the switches XM2, XM4 "
        f"{at('in', ('xm2', 'xm4')) * 1e12:+.3f} pA, which hand it over g2 and g1 to XM3, XM1 and ip "
        f"({at('ip', ('xm1', 'xm3')) * 1e12:+.3f} pA into the switches from ip); ip to XR2 "
        f"{at('ip', ('xr2',)) * 1e12:+.3f} pA; inp. R_sense (XR1) carries {-cm * 1e12:+.3f} pA from inn to cm, "
        f"the switches' and clamps' bulk terminals {wells * 1e12:+.3f} pA in all, the pair's gates "
        f"{gates * 1e12:.3f} pA (sum of magnitudes).")
    ratio = fig["switched_cap_pa"] / (fig["gear_meter_inn"] * 1e12)
    verdict = (f"{ratio * 100:.0f} % of the {fig['gear_meter_inn'] * 1e12:+.2f} pA metered (the switches' own "
               "and wires' capacitance at g1, g2 is not in C_g; the rest is not traced)" if 0.7 < ratio < 1.3 else
               f"does NOT account for the {fig['gear_meter_inn'] * 1e12:+.2f} pA metered: the mechanism is open")
    out.append(
        "- Mechanism: each half period the switches hand the pair's gate capacitance from one input to "
        "the other, so the chopper acts as a switched-capacitor resistor 1/(2 f C_g) between in and ip. With "
        f"C_g = {fig['cg_pf']:.2f} pF (.ac of the pair at the run's bias) and V(in) - V(ip) = "
        f"{fig['dv_edge_uv']:+.2f} uV as the switches open (the loop's chopped residual at the inputs), "
        f"2 f C_g dV = {fig['switched_cap_pa']:+.2f} pA: {verdict}.")
    return out


if __name__ == "__main__":
    try:
        main()
    except (gm.Dead, ValueError, KeyError, RuntimeError) as e:
        print(f"inn_trace: failed: {e}")
        sys.exit(1)

"""clkdrv: device list for tools/schgen.py (blocks/clkdrv/clkdrv.sch is drawn from it).

Two RC delay lines (rppd into cmim, read by inverters) time the phases from ck and ck_b: ca and cb
(input chopper, active low, on vamp) are break-before-make by the line's full delay G; p1_b and
p2_b (output choppers CH2/CH3) change at G/4, break-before-make by a few gate delays.
"""
# delay-line element: rppd (0.5 um wide, ~514 ohm/um) into cmim, read by an inverter
C_W = "11.5u"          # 200 fF cmim per RC node
R1_L = "91u"          # 47 kOhm: tau1 = 9.4 ns, pair 1 = G/4
R2_L = "182u"         # 94 kOhm: tau2 = 2 tau1, pair 2 = G/2
WI, LI = "0.5u", "0.45u"  # delay-line inverters
devs = []
n = [0]
def nm(p):
    n[0] += 1
    return f"{p}{n[0]}"
def inv(i, o, why, wp=WI, wn=WI, l=LI, sup="vdda"):
    devs.append(("pmos", nm("M"), o, i, sup, sup, wp, l, why))
    devs.append(("nmos", nm("M"), o, i, "vssa", "vssa", wn, l, why))
def rc(i, o, rl, why):
    devs.append(("rppd", nm("R"), i, o, "vssa", "0.5e-6", rl.replace("u", "e-6"), why))
    devs.append(("cmim", nm("C"), o, "vssa", C_W.replace("u", "e-6"), C_W.replace("u", "e-6"), "200 fF: tau = R*C; rppd and cmim each +-10 % by corner, rppd 170 ppm/K"))

def line(x, inp):
    # input buffer, then three pairs of RC + inverter; a pair's rise and fall delays are equal
    devs.append(("row", f"delay line {x} (from {inp}): taps {x}1 = G/4, {x}2 = 3G/4, {x}3 = G, each the inverse of {inp} delayed"))
    inv(inp, f"{x}0", "buffer: the RC sees a sharp edge, the input one small gate", wp="1u", wn="0.5u")
    taps = ((R1_L, "pair 1, tau1 = 47k*200f = 9.4 ns", "tap 1 (G/4): on line b, the output choppers change phase"),
            (R2_L, "pair 2, tau2 = 2 tau1", "tap 2 (3G/4): the line's midpoint, no other load"),
            (R1_L, "pair 3, tau1", "tap 3 (G): the incoming input-chopper phase may start"))
    node = f"{x}0"
    for k, (rl, pair, tap) in enumerate(taps, start=1):
        devs.append(("row",))
        rc(node, f"{x}r{2 * k - 1}", rl, pair)
        inv(f"{x}r{2 * k - 1}", f"{x}s{2 * k - 1}", "reads the RC node; small, so little crowbar on the slow ramp")
        devs.append(("row",))
        rc(f"{x}s{2 * k - 1}", f"{x}r{2 * k}", rl, pair)
        inv(f"{x}r{2 * k}", f"{x}{k}", tap)
        node = f"{x}{k}"

# line a from ck: taps a1..a3 are ck_b delayed (phase A side); line b from ck_b: taps b1..b3 = ck delayed
line("a", "ck")
line("b", "ck_b")

def nand3(a, b, c, o, why):
    # series NMOS: c at the bottom (chop_en, static); b next; a (the fast input) at the output
    devs.append(("nmos", nm("M"), o, a, "s" + o + "1", "vssa", "1.5u", "0.45u", why))
    devs.append(("nmos", nm("M"), "s" + o + "1", b, "s" + o + "2", "vssa", "1.5u", "0.45u", why))
    devs.append(("nmos", nm("M"), "s" + o + "2", c, "vssa", "vssa", "1.5u", "0.45u", why))
    for g in (a, b, c):
        devs.append(("pmos", nm("M"), o, g, "vdda", "vdda", "0.5u", "0.45u", why))

devs.append(("row", "ca, cb: break-before-make input-chopper drive, last inverters on vamp"))
VP = "3u"
VN = "1u"
# input-chopper drive: ca low (phase A) = chop_en & ck_b & a3; cb low = chop_en & ck & b3
nand3("ck_b", "a3", "chop_en", "can", "NAND3: ca active when chop_en, ck low, and ck low for G")
devs.append(("row",))
inv("can", "cap", "buffer into the vamp inverter", wp="1u", wn="1u")
inv("cap", "ca", "last inverter on vamp; 3u PMOS: ca rises in ~1.5 ns at vamp 1.4 V into 200 fF (limit 20 ns)", wp=VP, wn=VN, sup="vamp")
devs.append(("row",))
nand3("ck", "b3", "chop_en", "cbn", "NAND3: cb active when chop_en, ck high, and ck high for G")
devs.append(("row",))
inv("cbn", "cbp", "buffer into the vamp inverter", wp="1u", wn="1u")
inv("cbp", "cb", "last inverter on vamp, as for ca", wp=VP, wn=VN, sup="vamp")

devs.append(("row", "p1, p2: output-chopper drive (0..vdda), break-before-make by a few ns, inside the ca/cb gap"))
# The output choppers CH2/CH3 sit at the cascode drains: an overlap would bridge o1 and the mirror's
# diode node x (each overlap of 37 ns cut the chopped first stage to ~54 dB: gain error -0.57 %).
# So the phases do not overlap: a NOR pair with delayed cross-feedback (the usual non-overlapping
# generator) switches both at b1 (ck delayed by G/4, inside the ca/cb gap) with a gap of a few
# gate delays, during which n1, n2, m1, m2 float and move by ~0.1 V only (5 uA into ~60 fF).
def nand2(a, b, o, why):
    devs.append(("nmos", nm("M"), o, a, "s" + o, "vssa", "1u", "0.45u", why))
    devs.append(("nmos", nm("M"), "s" + o, b, "vssa", "vssa", "1u", "0.45u", why))
    for g in (a, b):
        devs.append(("pmos", nm("M"), o, g, "vdda", "vdda", "1u", "0.45u", why))
def nor2(a, b, o, why):
    devs.append(("pmos", nm("M"), "s" + o, a, "vdda", "vdda", "2u", "0.45u", why))
    devs.append(("pmos", nm("M"), o, b, "s" + o, "vdda", "2u", "0.45u", why))
    for g in (a, b):
        devs.append(("nmos", nm("M"), o, g, "vssa", "vssa", "1u", "0.45u", why))
nand2("b1", "chop_en", "selb", "sel_b = !(chop_en & b1): phase B asked for, G/4 after ck rises")
inv("selb", "sel", "sel", wp="1u", wn="0.5u")
devs.append(("row",))
nor2("sel", "pbd", "pa", "phase A = NOR(sel, phase B delayed): never on with phase B")
inv("pa", "pai", "cross-feedback delay, long L: sets the gap (~1.5 ns)", wp="0.5u", wn="0.5u", l="2u")
inv("pai", "pad", "cross-feedback delay, long L: sets the gap", wp="0.5u", wn="0.5u", l="2u")
devs.append(("row",))
nor2("selb", "pad", "pb", "phase B = NOR(sel_b, phase A delayed)")
inv("pb", "pbi", "cross-feedback delay, long L: sets the gap (~1.5 ns)", wp="0.5u", wn="0.5u", l="2u")
inv("pbi", "pbd", "cross-feedback delay, long L: sets the gap", wp="0.5u", wn="0.5u", l="2u")
devs.append(("row",))
inv("pa", "pan", "buffer", wp="2u", wn="1u")
inv("pan", "p1", "drives p1 (100 fF) and the p1_b inverter", wp="2u", wn="1u")
inv("p1", "p1_b", "drives p1_b: CH2/CH3 phase-A PMOS gates (low = on)", wp="2u", wn="1u")
devs.append(("row",))
inv("pb", "pbn", "buffer", wp="2u", wn="1u")
inv("pbn", "p2", "drives p2 (100 fF) and the p2_b inverter", wp="2u", wn="1u")
inv("p2", "p2_b", "drives p2_b: CH2/CH3 phase-B PMOS gates (low = on)", wp="2u", wn="1u")

BLOCK = dict(
    name="clkdrv",
    title="clkdrv: two-phase chopper clock driver (RC delay lines, break-before-make ca/cb on vamp, break-before-make p1/p2 by a few ns)",
    ports=[("vdda", "io"), ("vssa", "io"), ("vamp", "io"), ("ck", "in"), ("ck_b", "in"), ("chop_en", "in"),
           ("chop_en_b", "in"), ("ca", "out"), ("cb", "out"), ("p1", "out"), ("p1_b", "out"), ("p2", "out"), ("p2_b", "out")],
    ncol=8,
    devices=devs,
)

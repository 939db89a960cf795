import json
import math
import os
import re
import sys
import threading
from pathlib import Path

import numpy as np

import core
import deck
import gwmeas as gm
import iin

sys.path.insert(0, str(deck.ROOT / "model"))
import gwalen as mdl  # noqa: E402

F_CH = 100e3
PERIOD = 1 / F_CH
T_CLK = 5e-6
GAIN = 100.0
VCMS = (0.5, 1.0, 1.6)
# The current is fitted on the core with the IP's own clock path (front_clk_run.sp) at the end codes
# and the ends of the common-mode range. The held code at 1.0 V is predicted, never fitted.
FIT_CODES = (0, 15)
FIT_VCMS = (0.5, 1.6)
HELD_VCM = 1.0
K_MOVE = 5                # one unit's length moved by 5 sigma
SIGMA_L = core.SIGMA_DL
# the benches' electrode
R_M, C_M, C_P = 1e6, 5e-12, 5e-12
C_P_KICK2 = 50e-12        # second kick run's pad, which shows how the kick shares with the gate side
R_SRC = 10e3              # the offset bench's sources
A_VT = 4.5e-9             # sg13_hv's 4.5 mV um, in V m
DUTY_ERR = 1e-9           # ck's high minus low time, the sequencer rows' 1 ns limit
BAND = 1e-3               # wake-up band, 0.1 % of the final output
V_FINAL = 1.5             # the wake-up bench's final output (1.0 V + 100 * 5 mV)
R_INN = 2.475e3           # the core bench's source at inn (Rg || Rf)
# core runs with other sources than the core bench's (inp, inn), read from their meters alone
SOURCES = {"source1": (1.0, R_INN), "offset10k": (10e3, 10e3), "moved_offset10k": (10e3, 10e3)}
SEQ = deck.ROOT / "rtl" / "seq.sv"
FRONT_CLK = deck.ROOT / "benches" / "front_clk_run.sp"
# Start the front_clk meters 6 us before the IP's. The IP's first chopping edge comes 65 us after the
# clk edge before en (10 us), the block's at 69 us.
IP_FIRST_EDGE, CLK_FIRST_EDGE = 75e-6, 69e-6
# The agreement row's floor, three times the comparison's resolution and at least 0.1 pA (design
# review R51), as make model-resolution records it.
RESOLUTION_RECORD = deck.ROOT / "doc" / "model" / "resolution.md"


def fail(msg):
    raise mdl.FitError(msg)


# CELLS' NETLIST

def subckts(text):
    """{name: (ports, [instance lines])} of every .subckt in a netlist."""
    out = {}
    for m in re.finditer(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends\b", text):
        lines = [ln for ln in m[3].split("\n") if ln[:1].upper() == "X"]
        out[m[1].lower()] = (m[2].split(), lines)
    return out


def front_devices(netlist_text):
    """front's devices flattened as [(path below xop.xfront, model, terminals, line)]."""
    cells = subckts(netlist_text)
    if "front" not in cells:
        fail("no front subcircuit in the cells' netlist")

    def walk(name, prefix, nets):
        ports, lines = cells[name]
        found = []
        for line in lines:
            words = [w for w in line.split() if "=" not in w]
            inst, model, terms = words[0].lower(), words[-1].lower(), words[1:-1]
            mapped = [nets.get(t.lower(), f"{prefix}{t.lower()}") for t in terms]
            if model in cells:
                sub_ports = cells[model][0]
                found += walk(model, f"{prefix}{inst}.", dict(zip([p.lower() for p in sub_ports], mapped)))
            else:
                found.append((f"{prefix}{inst}", model, mapped, line))
        return found

    ports = [p.lower() for p in cells["front"][0]]
    return walk("front", "", {p: p for p in ports})


def find(devices, model, gate=None, ends=None):
    """Devices of a model whose gate is gate and whose other two channel ends are the set ends."""
    hits = []
    for path, m, terms, line in devices:
        if m != model:
            continue
        if gate is not None and (len(terms) < 3 or terms[1] != gate):
            continue
        if ends is not None:
            got = {terms[0], terms[2]} if gate is not None else set(terms[:2])
            if got != set(ends):
                continue
        hits.append((path, line))
    return hits


def inner(devices, name):
    """The name that a net inside chop_in has in front (xchop_ip when extracted, xchop.ip when not)."""
    nets = {t for _, _, terms, _ in devices for t in terms}
    for cand in (f"xchop_{name}", f"xchop.{name}"):
        if cand in nets:
            return cand
    fail(f"front: no net for chop_in's {name}")


def roles(devices):
    """The devices that the model reads by role, the switch units being those on in phase A (ga low)."""
    ip, inn_ = inner(devices, "ip"), inner(devices, "in")
    r = {
        "pair1": find(devices, "sg13_hv_pmos", "g1", None),
        "pair2": find(devices, "sg13_hv_pmos", "g2", None),
        "sw_ip": find(devices, "sg13_hv_pmos", "ga", {"g1", ip}),
        "sw_in": find(devices, "sg13_hv_pmos", "ga", {"g2", inn_}),
        "rs_p": find(devices, "rppd", None, {"inp", ip}),
        "rs_n": find(devices, "rppd", None, {"inn", inn_}),
        "cs_p": find(devices, "cap_cmim", None, {ip, "vssa"}),
    }
    r["pair1"] = [d for d in r["pair1"] if "tail" in d[1].split()]
    r["pair2"] = [d for d in r["pair2"] if "tail" in d[1].split()]
    for name, want in (("pair1", None), ("pair2", None), ("sw_ip", 4), ("sw_in", 4), ("rs_p", 1), ("rs_n", 1), ("cs_p", 4)):
        if not r[name] or (want and len(r[name]) != want):
            fail(f"front: {len(r[name])} devices found for {name} (want {want or 'some'})")
    if len(r["pair1"]) != len(r["pair2"]):
        fail("front: the pair's sides differ in fingers")
    return r


def moved_netlist(text, line):
    """The cells' netlist with one device's l moved by K_MOVE sigma (the device's line, once)."""
    if text.count(line) != 1:
        fail(f"the unit to move is not one line of the netlist: {line}")
    m = re.search(r"\bl=([\d.eE+-]+)(u?)\b", line)
    if not m:
        fail(f"no l= in {line}")
    l_m = float(m[1]) * (1e-6 if m[2] else 1)
    new = line[:m.start()] + f"l={l_m + K_MOVE * SIGMA_L:.6g}" + line[m.end():]
    return text.replace(line, new)


# DECKS

def probe_lines(r):
    """ngspice control lines that echo each device's operating point for the model."""
    out = []

    def echo(key, expr):
        out.append(f"let p_ = {expr}")
        out.append(f'echo "probe {key} = $&p_"')

    for side in ("pair1", "pair2"):
        for k, (path, _) in enumerate(r[side]):
            dev = f"n.xop.xfront.{path}.nsg13_hv_pmos"
            for q in ("gm", "ids", "gmb", "fknee"):
                echo(f"{side}.{k}.{q}", f"abs(@{dev}[{q}])")
    for side in ("sw_ip", "sw_in"):
        for k, (path, _) in enumerate(r[side]):
            echo(f"{side}.{k}.gds", f"@n.xop.xfront.{path}.nsg13_hv_pmos[gds]")
    for side in ("rs_p", "rs_n"):
        echo(f"{side}.r", f"@n.xop.xfront.{r[side][0][0]}.nr1[r_ac]")
    for k, (path, _) in enumerate(r["cs_p"]):
        echo(f"cs_p.{k}.c", f"@c.xop.xfront.{path}.c1[capacitance]")
    for name, model in (("xm1", "nmos"), ("xm2", "nmos"), ("xm9", "pmos"), ("xm10", "pmos")):
        for q in ("gm", "ids", "gmb", "fknee"):
            echo(f"fold.{name}.{q}", f"abs(@n.xop.xfold.{name}.nsg13_hv_{model}[{q}])")
    echo("s2.gm", "abs(@n.xop.xout.xm1.nsg13_hv_pmos[gm])")
    echo("s2.gds1", "abs(@n.xop.xout.xm1.nsg13_hv_pmos[gds])")
    echo("s2.gds2", "abs(@n.xop.xout.xm2.nsg13_hv_nmos[gds])")
    echo("rg.r", "@n.xnet.xrg.xr.nr1[r_ac]")
    echo("rf.r", "@n.xnet.xf1.x1.xr.nr1[r_ac]*99")
    for name, expr in (("d1", "v(xop.d1)"), ("vsg_bp", "v(vdda) - v(xop.vbp)"),
                       ("vsg_bpc", "v(vdda) - v(xop.vbpc)"), ("vamp", "v(xop.vamp)"), ("o1", "v(xop.o1)"),
                       ("out_static", "v(out) - v(ref)")):
        echo(f"level.{name}", expr)
    return out


def static_deck(folder, r, code):
    """The noise bench's deck with the model's probes after its .op and each device's noise in noise2.txt."""
    path = deck.write(deck.ROOT / "benches" / "noise.sp", folder, {"code": code})
    text = path.read_text()
    probes = "\n".join(["set num_threads=1", "op"] + probe_lines(r))
    text, n1 = re.subn(r"(?m)^\.control\nop$", ".control\n" + probes.replace("\\", "\\\\"), text)
    text, n2 = re.subn(r"(?m)^noise v\(out\) vin lin 2 100k 101k$",
                       "noise v(out) vin lin 2 100k 101k 1\nsetplot noise2\nprint all > noise2.txt\nsetplot noise1", text)
    if n1 != 1 or n2 != 1:
        fail("benches/noise.sp: no single '.control' + 'op' or noise line to extend")
    path.write_text(text)
    return path


def stability_deck(folder, code):
    return deck.write(deck.ROOT / "benches" / "stability.sp", folder, {"code": code})


AMPGEN = """ampgen with the bias at the 16 trim codes (.op): the clock amplitude vamp
.option method=gear reltol=1e-5
vdda vdda 0 {vdd}
vssa vssa 0 0
ven en 0 {vdd}
venb en_b 0 0
xbias vdda vssa en en_b vbp vbpc vbn vbnc bias
cwp vbp 0 40f
.param code=8
.param b0='code - 2*floor(code/2)' b1='floor(code/2) - 2*floor(code/4)'
.param b2='floor(code/4) - 2*floor(code/8)' b3='floor(code/8) - 2*floor(code/16)'
vt0 t0 0 {vdd*b0}
vt0b t0_b 0 {vdd*(1-b0)}
vt1 t1 0 {vdd*b1}
vt1b t1_b 0 {vdd*(1-b1)}
vt2 t2 0 {vdd*b2}
vt2b t2_b 0 {vdd*(1-b2)}
vt3 t3 0 {vdd*b3}
vt3b t3_b 0 {vdd*(1-b3)}
xamp vdda vssa en en_b vbp t0 t0_b t1 t1_b t2 t2_b t3 t3_b vamp ampgen
.control
set num_threads=1
let k = 0
while k lt 16
  alterparam code = $&k
  reset
  op
  let p_ = v(vamp)
  echo "probe vamp.$&k = $&p_"
  let k = k + 1
end
rusage all
.endc
"""


def ampgen_deck(folder):
    folder.mkdir(parents=True, exist_ok=True)
    tmp = folder / "ampgen_body.sp"
    tmp.write_text(AMPGEN)
    return deck.write(tmp, folder, {})


T_IDLE = 60e-6            # the idle run's end, its meters over the four periods before it


def edited(path, text, edits):
    """Write path with each (old, new) of edits made in text; each old must occur exactly once."""
    for old, new in edits:
        if text.count(old) != 1:
            fail(f"{path}: no single line '{old.strip()}' to change")
        text = text.replace(old, new)
    path.write_text(text)
    return path


T_CE = 120e-6             # chop_en's edge in the kick run, once the electrode has settled from the ramp


# Read the kick from the electrode's own decay, 25 and 45 us after chop_en's edge (the first chopping
# edge, N_STATIC + 1 clk periods). The first few us hold the loop's and the filtered inputs' settling.
T_KICK_FIT = (25e-6, 45e-6)
T_KICK_END = T_CE + 50e-6


def kick_deck(folder, code, c_p=C_P):
    """The start-up bench's deck with the electrode on inp, a meter at the pin and chop_en rising at T_CE."""
    path = deck.write(deck.ROOT / "benches" / "startup.sp", folder, {"code": code})
    text = path.read_text()
    edits = [("\nvin inp 0 {vcm}\n", f"\nrm ref ex 1meg\ncm ref ex 5p\ncpad ex 0 {c_p:g}\nvinp ex inp 0\n"
              "fqinp 0 qinp vinp 1\ncqinp qinp 0 10f\n.ic v(ex)={vcm} v(inp)={vcm} v(qinp)=0\n"),
             ("\nvce ce 0 {rest ? 0 : vdd}\n", f"\nvce ce 0 pwl(0 0 {T_CE} 0 {T_CE + 2e-9} {{vdd}})\n"),
             ("\nvceb ceb 0 {rest ? vdd : 0}\n", f"\nvceb ceb 0 pwl(0 {{vdd}} {T_CE} {{vdd}} {T_CE + 2e-9} 0)\n"),
             ("\n.option method=gear reltol=1e-4\n", "\n.option method=gear reltol=1e-5 abstol=1e-12 chgtol=1e-16\n"),
             ("\nsave i(vdda)\ntran 10n 45u 0 100n\nwrdata startup.dat i(vdda)\n",
              f"\nset num_threads=1\nset numdgt=15\nsave v(qinp) v(ex) v(ref)\ntran 10n {T_KICK_END * 1e6:.6g}u 0 100n\n"
              "wrdata kick.dat v(qinp) v(ex) v(ref)\n")]
    return edited(path, text, edits)


def clk_meter():
    """The front_clk runs' meters (start, periods), as far from the first chopping edge as the IP's."""
    start, count = iin.IIN_METER
    return start - (IP_FIRST_EDGE - CLK_FIRST_EDGE), count


def front_clk_deck(folder, params, tol=1.0):
    """The core on the IP's own clock path, bias and fold at params, run a quarter period past its meters."""
    path = deck.write(FRONT_CLK, folder, params, tol)
    start, count = clk_meter()
    stop = start + count * PERIOD + PERIOD / 4
    return edited(path, path.read_text(), [("\ntran 10n 251.5u 0 100n\n", f"\ntran 10n {stop * 1e6:.6g}u 0 100n\n")])


def clk_currents(folder, vamp):
    """Period-averaged (I(inp), I(inn)) in A of a front_clk run, from its meters."""
    d = gm.read_wrdata(Path(folder) / "front_clk.dat")
    start, count = clk_meter()
    for gate in ("v(ga)", "v(gb)"):
        gm.require_chopping(d["time"], d[gate], 0.8 * iin.COUPLING * vamp, 2 * count, start + PERIOD / 4)
    try:
        return gm.pin_currents(d["time"], d["v(qinp)"], d["v(qinn)"], d["v(ref)"], d["v(ex)"], core.Q_METER,
                               core.ELECTRODE, core.METER_AGREE, start, PERIOD, count)
    except gm.Dead as e:
        raise mdl.FitError(f"{folder}: {e}") from None


def core_deck(folder, params, netlist=None, source_r=None, idle=False, offset=False):
    """The core bench's deck at params, with another netlist or source, the chopper idle or offset sources."""
    path = core.write(folder, None, params)
    text = path.read_text()
    edits = []
    if netlist is not None:
        edits.append((f".include {os.environ['SIGNOFF_NETLIST']}\n", f".include {netlist}\n"))
    if source_r is not None:
        edits.append(("\nrm ref ex 1meg\n", f"\nrm ref ex {source_r}\n"))
    # 10 kOhm at both inputs, the electrode's capacitors down to 1 fF
    if offset:
        edits += [("\nrm ref ex 1meg\n", f"\nrm ref ex {R_SRC:g}\n"), ("\ncm ref ex 5p\n", "\ncm ref ex 1f\n"),
                  ("\ncpad ex 0 5p\n", "\ncpad ex 0 1f\n"), ("\nrinn ref fbs 2.475k\n", f"\nrinn ref fbs {R_SRC:g}\n")]
    # Idle holds both clock plates high, every switch off, for the pins' leakage.
    if idle:
        edits += [("\nvca ca 0 pulse({vamp} 0 {5u+gap} {edge} {edge} {5u-gap-edge} 10u)\n", "\nvca ca 0 {vamp}\n"),
                  ("\nvcb cb 0 pulse({vamp} 0 {10u+gap} {edge} {edge} {5u-gap-edge} 10u)\n", "\nvcb cb 0 {vamp}\n"),
                  ("\ntran 10n 300u 0 100n\n", f"\ntran 10n {T_IDLE * 1e6:.6g}u 0 100n\n")]
    return edited(path, text, edits)


# READING THE RUNS

def probes(log):
    """{key: value} of the 'probe KEY = VALUE' lines of a run's log, each parsed."""
    text = Path(log).read_text(errors="replace")
    out = {}
    for m in re.finditer(r"(?m)^probe (\S+) = (\S+)\s*$", text):
        try:
            out[m[1]] = float(m[2])
        except ValueError:
            fail(f"{log}: probe {m[1]} reads '{m[2]}'")
    if not out:
        fail(f"{log}: no probe lines")
    return out


def figures(log, names):
    """{name: value} of 'name = value' lines in a deck's log; each must be there."""
    text = Path(log).read_text(errors="replace")
    out = {}
    for name in names:
        m = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if not m:
            fail(f"{log}: no line '{name} = ...'")
        out[name] = float(m[-1])
    return out


def noise_groups(path, total_out, groups):
    """{group: V rms} of the .noise output over the 1 kHz band, devices matched by name prefix."""
    text = Path(path).read_text(errors="replace")
    subs = ("flicker", "ibd", "ibs", "idid", "ididedge", "igd", "igig", "igs", "rbulk", "rdrain",
            "rgate", "rjund", "rjuns", "rsource", "rwell")
    power, seen = {g: 0.0 for g in groups}, 0.0
    for m in re.finditer(r"(?m)^onoise_total_(n\.[^ =]+) = (\S+)\s*$", text):
        name = m[1]
        if any(name.endswith("_" + s) for s in subs):
            continue
        v2 = float(m[2]) ** 2
        seen += v2
        for g, starts in groups.items():
            if any(name.startswith(s) for s in starts):
                power[g] += v2
                break
    if seen <= 0 or abs(math.sqrt(seen) / total_out - 1) > 0.02:
        fail(f"{path}: the devices' noise ({math.sqrt(seen):.4g}) does not add up to the total ({total_out:.4g})")
    return {g: math.sqrt(p) for g, p in power.items()}


def core_data(folder):
    return gm.read_wrdata(Path(folder) / "core.dat")


def core_leak(folder):
    """Pin leakage (I(inp), I(inn)) in A of an idle run, from the meters over its last four periods."""
    d = core_data(folder)
    if d["time"][-1] < T_IDLE * (1 - 1e-6):
        fail(f"{folder}: the idle run stops early")
    return tuple(float(gm.meter_averages(d["time"], d[f"v(q{pin})"] * core.Q_METER, T_IDLE - 4 * PERIOD, PERIOD,
                                         4).mean()) for pin in ("inp", "inn"))


def half_charges(d, pin):
    """(q_A, q_B), a pin's mean charge over the half periods holding phase A's edge and phase B's."""
    t, q = d["time"], d[f"v(q{pin})"] * core.Q_METER
    starts = core.T_AVG + PERIOD * np.arange(core.COUNT)
    qb = np.interp(starts + PERIOD / 2, t, q) - np.interp(starts, t, q)
    qa = np.interp(starts + PERIOD, t, q) - np.interp(starts + PERIOD / 2, t, q)
    return float(qa.mean()), float(qb.mean())


def demodulated_drain_a(d):
    """<s * (i_d1 - i_d2)> over nine whole periods from 205 us, s = +1 in phase A and -1 in phase B."""
    t = d["time"]
    di = d["i(vd1)"] - d["i(vd2)"]
    cum = np.concatenate(([0.0], np.cumsum(0.5 * (di[1:] + di[:-1]) * np.diff(t))))
    start = core.T_AVG + 3 * PERIOD / 4 + 35e-9   # s switches halfway through the clocks' 70 ns gap
    count = core.COUNT - 1
    edges = start + PERIOD / 2 * np.arange(2 * count + 1)
    if edges[-1] > t[-1]:
        fail("core run: too short for the demodulation window")
    parts = np.diff(np.interp(edges, t, cum))
    sign = np.where(np.arange(2 * count) % 2 == 0, 1.0, -1.0)
    return float((sign * parts).sum() / (count * PERIOD))


def kick_step(folder):
    """chop_en's kick (dV, tau), v(ex) - v(ref) less its drift being dV exp(-(t - T_CE) / tau)."""
    d = gm.read_wrdata(Path(folder) / "kick.dat")
    t = d["time"]
    if t[-1] < T_KICK_END * (1 - 1e-6):
        fail(f"{folder}: the kick run stops early")
    v = d["v(ex)"] - d["v(ref)"]
    at = lambda x: float(np.interp(x, t, v))
    drift = (at(T_CE) - at(T_CE - 5e-6)) / 5e-6
    dev = [at(T_CE + x) - at(T_CE) - drift * x for x in T_KICK_FIT]
    if dev[0] == 0 or dev[1] / dev[0] <= 0 or dev[1] / dev[0] >= 1:
        fail(f"{folder}: the electrode's node does not decay after chop_en's edge ({dev[0]:.3g}, {dev[1]:.3g} V)")
    # dV is the step at the edge that would leave the node where it is at the first chopping edge. It is
    # negative where the edge draws charge from the electrode.
    tau = (T_KICK_FIT[1] - T_KICK_FIT[0]) / math.log(dev[0] / dev[1])
    return dev[0] * math.exp(T_KICK_FIT[0] / tau), tau


def cmim_lines(devices, node):
    """The cap_cmim devices from node to vssa in front (path, line)."""
    return find(devices, "cap_cmim", None, {node, "vssa"})


def wire_cap_f(netlist_text, node):
    """The extracted wiring capacitance from node to vssa, none in the schematic."""
    total = 0.0
    for m in re.finditer(r"(?im)^c\S*\s+(\S+)\s+(\S+)\s+([\d.eE+-]+)\s*$", netlist_text):
        if {m[1].lower(), m[2].lower()} == {node, "vssa"}:
            total += float(m[3])
    return total


# FIT

def seq_counts():
    text = SEQ.read_text()
    out = {}
    for name in ("N_BIAS", "N_STATIC", "N_READY"):
        m = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if not m:
            fail(f"{SEQ.name}: no parameter {name}")
        out[name] = int(m[1])
    return out


def device_noise(p, prefix, temp_k, f=F_CH):
    """S_I of a device (or the sum over a side's fingers) from its probed gm, I_D, gmb and knee."""
    gmv, idv, gmb, fk = (p[f"{prefix}.{q}"] for q in ("gm", "ids", "gmb", "fknee"))
    return mdl.drain_noise_a2hz(gmv, idv, 1 + gmb / gmv, temp_k, fk, f)


def side_sum(p, side, q):
    keys = sorted(k for k in p if k.startswith(side + ".") and k.endswith("." + q))
    if not keys:
        fail(f"no probes for {side} {q}")
    return keys, sum(p[k] for k in keys)


def noise_model(p, temp_k):
    """The model's noise terms at the input (V^2/Hz), from the probed operating point."""
    _, gm1 = side_sum(p, "pair1", "gm")
    pair = 0.0
    for side in ("pair1", "pair2"):
        keys, _ = side_sum(p, side, "gm")
        for k in keys:
            pair += device_noise(p, k[:-3], temp_k)
    terms = {"pair": mdl.input_referred_v2hz(pair, gm1)}
    terms["sinks"] = mdl.input_referred_v2hz(device_noise(p, "fold.xm1", temp_k) + device_noise(p, "fold.xm2", temp_k), gm1)
    terms["mirror"] = mdl.input_referred_v2hz(device_noise(p, "fold.xm9", temp_k) + device_noise(p, "fold.xm10", temp_k), gm1)
    ron = sum(1 / side_sum(p, s, "gds")[1] for s in ("sw_ip", "sw_in"))
    terms["switches"] = mdl.resistor_noise_v2hz(ron, temp_k)
    terms["series_r"] = mdl.resistor_noise_v2hz(p["rs_p.r"] + p["rs_n.r"], temp_k)
    rg, rf = p["rg.r"], p["rf.r"]
    terms["network"] = mdl.resistor_noise_v2hz(rg * rf / (rg + rf), temp_k)
    return terms, ron


def run_pool(paths, jobs):
    """Run the decks, jobs at a time, longest first as given; raise on any failure."""
    queue, lock, errors = list(paths), threading.Lock(), []

    def worker():
        while True:
            with lock:
                if not queue or errors:
                    return
                path = queue.pop(0)
            try:
                deck.run_all([path])
            except RuntimeError as e:
                with lock:
                    errors.append(str(e))

    threads = [threading.Thread(target=worker) for _ in range(jobs)]
    for th in threads:
        th.start()
    for th in threads:
        th.join()
    if errors:
        raise RuntimeError("; ".join(errors))


def fit(work, corner, code, tol=1.0, records=False):
    """Every block run at the corner, then the model's parameters and figures as a dict."""
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    text = Path(netlist_path).read_text()
    devs = front_devices(text)
    r = roles(devs)
    temp_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    jobs = int(os.environ.get("CORE_JOBS", "1"))

    # Static block runs
    decks = {"static": static_deck(work / "static", r, code), "stability": stability_deck(work / "stability", code),
             "ampgen": ampgen_deck(work / "ampgen")}
    if records:
        decks["kick"] = kick_deck(work / "kick", code)
        decks["kick2"] = kick_deck(work / "kick2", code, C_P_KICK2)
    run_pool(list(decks.values()), jobs)
    p = probes(decks["static"].with_suffix(".log"))
    noise = figures(decks["static"].with_suffix(".log"), ["vn_nv", "vn_out_nv"])
    stab = figures(decks["stability"].with_suffix(".log"), ["l0_db", "crossover_khz", "pm_deg"])
    vamps = probes(decks["ampgen"].with_suffix(".log"))
    swing = {k: vamps[f"vamp.{k}"] for k in range(16) if f"vamp.{k}" in vamps}
    if len(swing) != 16:
        fail(f"ampgen: {len(swing)} codes of 16 read")
    if code in FIT_CODES:
        fail(f"the held code {code} is one of the fit's codes {FIT_CODES}: the model would not be judged off its fit")
    levels = {"vamp": swing[code], "vsg_bp": p["level.vsg_bp"], "vsg_bpc": p["level.vsg_bpc"], "vfold": p["level.d1"]}
    c_s = sum(p[f"cs_p.{k}.c"] for k in range(len(r["cs_p"]))) + wire_cap_f(core.subckt(netlist_path, "front"), inner(devs, "ip"))

    # Core on the IP's clock path, the held point for records only
    clk_cases = {f"clk_c{c:02d}_{v:.2f}": (c, v) for c in FIT_CODES for v in FIT_VCMS}
    if records:
        clk_cases[f"clk_c{code:02d}_{HELD_VCM:.2f}"] = (code, HELD_VCM)
    paths = {k: front_clk_deck(work / k, {"vcm": v, "code": c, "vo1": p["level.o1"]}, tol) for k, (c, v) in clk_cases.items()}

    # Core alone with bench clocks
    moved = work / "moved_cells.spice"
    moved.parent.mkdir(parents=True, exist_ok=True)
    moved.write_text(moved_netlist(text, r["sw_ip"][0][1]))
    cases = {"held": (dict(levels, vcm=HELD_VCM), {}), "moved": (dict(levels, vcm=HELD_VCM), {"netlist": moved})}
    if records:
        cases.update({"source1": (dict(levels, vcm=HELD_VCM), {"source_r": 1}),
                      "offset10k": (dict(levels, vcm=HELD_VCM), {"offset": True}),
                      "moved_offset10k": (dict(levels, vcm=HELD_VCM), {"offset": True, "netlist": moved})})
    idle = {f"idle_{v:.2f}": (dict(levels, vcm=v), {"idle": True}) for v in FIT_VCMS}
    for k, (params, opts) in {**cases, **idle}.items():
        paths[k] = core_deck(work / k, params, **opts)
        if k in idle and tol != 1.0:
            paths[k].write_text(paths[k].read_text().replace("\n.end\n", f"\n.option reltol={1e-5 * tol:.3g} abstol={1e-12 * tol:.3g} "
                                                                f"vntol={1e-6 * tol:.3g} chgtol={1e-16 * tol:.3g}\n.end\n"))
    run_pool(list(paths.values()), jobs)

    leak_at = {v: core_leak(paths[f"idle_{v:.2f}"].parent) for v in FIT_VCMS}
    clk = {k: clk_currents(paths[k].parent, swing[c]) for k, (c, v) in clk_cases.items()}
    meas, alt, demod = {}, {}, {}
    for k in cases:
        folder = paths[k].parent
        if k in SOURCES:
            d = core_data(folder)
            ip, im = (float(gm.meter_averages(d["time"], d[f"v(q{pin})"] * core.Q_METER, core.T_AVG, PERIOD,
                                              core.COUNT).mean()) for pin in ("inp", "inn"))
            for gate in ("v(ga)", "v(gb)"):
                gm.require_chopping(d["time"], d[gate], 0.8 * levels["vamp"], 2 * core.COUNT, core.T_AVG)
        else:
            ip, im = (x * 1e-12 for x in core.currents(folder, levels["vamp"]))
            d = core_data(folder)
        meas[k] = (ip, im)
        alt[k] = tuple(half_charges(d, pin) for pin in ("inp", "inn"))
        demod[k] = demodulated_drain_a(d)

    # Charge plane per pin in amplitude and common mode, less the leakage
    vs = list(FIT_VCMS)
    planes = []
    for pin in (0, 1):
        pts = {}
        for k, (c, v) in clk_cases.items():
            if (c, v) == (code, HELD_VCM):
                continue
            leak = mdl.leakage_a(vs, [leak_at[x][pin] for x in vs], v)
            pts[(swing[c], v)] = mdl.charge_per_period_c(clk[k][pin], leak, F_CH)
        q0, k_amp, k_cm, res = mdl.charge_plane_fit(pts, swing[code], HELD_VCM)
        planes.append({"q0": q0, "k_amp": k_amp, "k_cm": k_cm, "residuals": [[dv, v, x] for (dv, v), x in sorted(res.items())]})

    _, gm1 = side_sum(p, "pair1", "gm")
    s_own = mdl.sensitivity_a(meas["moved"][0], meas["held"][0], K_MOVE)
    s_other = mdl.sensitivity_a(meas["moved"][1], meas["held"][1], K_MOVE)
    res = {k: mdl.demodulated_offset_v(demod[k], gm1) for k in demod}
    # Residual offset less the currents' own drops across the sources. A current into a pin lowers it.
    intrinsic = {k: res[k] + mdl.electrode_error_v(meas[k][0], SOURCES.get(k, (R_M, R_INN))[0])
                 - mdl.electrode_error_v(meas[k][1], SOURCES.get(k, (R_M, R_INN))[1]) for k in res}
    rec = {}
    if records:
        rec = {"res_source1": res["source1"], "intrinsic_source1": intrinsic["source1"],
               "intrinsic_offset10k": intrinsic["offset10k"], "res_offset10k": res["offset10k"],
               "res_moved_offset10k": res["moved_offset10k"]}
        rec["kick_dv"], rec["kick_tau"] = kick_step(decks["kick"].parent)
        rec["kick2_dv"], rec["kick2_tau"] = kick_step(decks["kick2"].parent)
    noise_terms, ron = noise_model(p, temp_k)
    s2_gain = mdl.stage_gain(p["s2.gm"], p["s2.gds1"] + p["s2.gds2"] + 1 / (p["rg.r"] + p["rf.r"]))
    a_ol = 10 ** (stab["l0_db"] / 20) * GAIN
    a1 = mdl.first_stage_gain(a_ol, s2_gain)
    n = seq_counts()
    out = {
        "corner": corner, "code": code, "temp_k": temp_k, "levels": levels, "vo1": p["level.o1"],
        "swing": {str(k): v for k, v in swing.items()},
        "planes": planes, "leak_vcm": [[v, *leak_at[v]] for v in FIT_VCMS],
        "clk_runs": {k: [c, v, *clk[k]] for k, (c, v) in clk_cases.items()},
        "s_own": s_own, "s_other": s_other, "c_s": c_s,
        "held_core": list(meas["held"]), "alt_held": [list(a) for a in alt["held"]],
        "res_held": res["held"], "res_moved": res["moved"], "intrinsic_held": intrinsic["held"], **rec,
        "gm1": gm1, "ron": ron, "noise_terms": noise_terms, "vn_nv": noise["vn_nv"],
        "out_static": p["level.out_static"], "stab": stab, "a_ol": a_ol, "a1": a1, "a2": s2_gain,
        "seq": n,
        "pair_wl": pair_size(r),
        "s2_wl": (64e-6, 4e-6),
    }
    groups = {"pair": [f"n.xop.xfront.{path}." for side in ("pair1", "pair2") for path, _ in r[side]],
              "sinks": ["n.xop.xfold.xm1.", "n.xop.xfold.xm2."], "mirror": ["n.xop.xfold.xm9.", "n.xop.xfold.xm10."],
              "switches": [f"n.xop.xfront.{path}." for side in ("sw_ip", "sw_in") for path, _ in r[side]],
              "series_r": [f"n.xop.xfront.{r[s][0][0]}." for s in ("rs_p", "rs_n")],
              "network": ["n.xnet."]}
    total_out = figures(decks["static"].with_suffix(".log"), ["vn_out_nv"])["vn_out_nv"] * 1e-9 * math.sqrt(1e3)
    shares = noise_groups(decks["static"].parent / "noise2.txt", total_out, groups)
    out["noise_spice"] = {g: (v / total_out * noise["vn_nv"] * 1e-9) ** 2 for g, v in shares.items()}
    return out


def pair_size(r):
    """The pair's one side: total W and L from the found fingers."""
    w = sum(core.param(line, "w") for _, line in r["pair1"])
    return w, core.param(r["pair1"][0][1], "l")


# MODEL FIGURES

def predict(m, dv=None, vcm=HELD_VCM):
    """(I(inp), I(inn)) in A, f_ch q(dV, V_cm) + I_leak(V_cm), at the held code's amplitude by default."""
    dv = m["swing"][str(m["code"])] if dv is None else dv
    dv_ref = m["swing"][str(m["code"])]
    vs = [row[0] for row in m["leak_vcm"]]
    return tuple(mdl.pin_current_a(F_CH, mdl.charge_c(pl["q0"], pl["k_amp"], pl["k_cm"], dv, vcm, dv_ref, HELD_VCM),
                                   mdl.leakage_a(vs, [row[1 + k] for row in m["leak_vcm"]], vcm))
                 for k, pl in enumerate(m["planes"]))


def electrode_c(m, c_m=C_M, c_p=C_P):
    """All the capacitance that relaxes with the electrode's node: C_m + C_p + C_s (C_s from the netlist)."""
    return c_m + c_p + m["c_s"]


def kick_c(m, c_e):
    """chop_en's charge with an electrode of total capacitance c_e, shared as the two kick runs show."""
    q1 = mdl.kick_charge_c(m["kick_dv"], electrode_c(m))
    # CI's fit has the bench's kick alone and judges the bench's electrode only.
    if "kick2_dv" not in m:
        return q1
    q2 = mdl.kick_charge_c(m["kick2_dv"], electrode_c(m, c_p=C_P_KICK2))
    q_inf, c_x = mdl.kick_sharing(q1, electrode_c(m), q2, electrode_c(m, c_p=C_P_KICK2))
    return mdl.kick_at_c(q_inf, c_x, c_e)


def figures_of(m):
    """The model's own figures at the corner: {name: value} in the bench's printed units."""
    ip, im = predict(m)
    f = {"model_iinp_pa": ip * 1e12, "model_iinn_pa": im * 1e12}
    for pin, pl in zip(("inp", "inn"), m["planes"]):
        f[f"model_i0_{pin}_pa"] = F_CH * pl["q0"] * 1e12
        f[f"model_di_damp_{pin}_pa_v"] = F_CH * pl["k_amp"] * 1e12
        f[f"model_di_dvcm_{pin}_pa_v"] = F_CH * pl["k_cm"] * 1e12
    f["model_fit_residual_pa"] = max(abs(x[2]) for pl in m["planes"] for x in pl["residuals"]) * F_CH * 1e12
    per = {v: predict(m, vcm=v) for v in VCMS}
    slopes = [abs(per[b][k] - per[a][k]) / (b - a) for a, b in zip(VCMS, VCMS[1:]) for k in (0, 1)]
    f["model_slope_pa_v"] = max(slopes) * 1e12
    f["model_sigma_pa"] = mdl.mismatch_sigma_a(m["s_own"], m["s_other"]) * 1e12
    f["model_sigma_diff_pa"] = mdl.difference_sigma_a(m["s_own"], m["s_other"]) * 1e12
    vs = [row[0] for row in m["leak_vcm"]]
    for k, pin in enumerate(("inp", "inn")):
        f[f"model_leak_{pin}_pa"] = mdl.leakage_a(vs, [row[1 + k] for row in m["leak_vcm"]], HELD_VCM) * 1e12
    f["model_s_own_pa"], f["model_s_other_pa"] = m["s_own"] * 1e12, m["s_other"] * 1e12
    # Noise
    terms = m["noise_terms"]
    f["model_vn_nv"] = mdl.noise_total_v_rthz(*terms.values()) * 1e9
    for g, v in terms.items():
        f[f"model_vn_{g}_nv"] = math.sqrt(v) * 1e9
        f[f"spice_vn_{g}_nv"] = math.sqrt(m["noise_spice"][g]) * 1e9
    f["spice_vn_nv"] = m["vn_nv"]
    f["model_ron_kohm"] = m["ron"] / 1e3
    f["model_electrode_uv"] = mdl.electrode_error_v(ip, R_M) * 1e6
    f["model_c_s_pf"] = m["c_s"] * 1e12
    f["model_electrode_tau_us"] = mdl.electrode_tau_s(R_M, C_M, C_P, m["c_s"]) * 1e6
    # Records only. CI's fit leaves these runs out, since no row reads them (design review R48).
    if "res_offset10k" in m:
        for name, (mean, sig) in offset_budget(m).items():
            f[f"model_vos_{name}_uv"] = mean * 1e6
            f[f"model_vos_{name}_sigma_uv"] = sig * 1e6
        f["model_vdrop_pa"] = vdrop_reading_a(m) * 1e12
    if "kick_dv" in m:
        f["model_wakeup_us"] = wakeup_us(m)
        f["model_kick_mv"] = m["kick_dv"] * 1e3
        f["model_q_kick_fc"] = kick_c(m, electrode_c(m)) * 1e15
        f["model_kick_tau_us"] = m["kick_tau"] * 1e6
    f["model_loop_tau_us"] = mdl.loop_tau_s(m["stab"]["crossover_khz"] * 1e3) * 1e6
    f["model_a1_db"] = 20 * math.log10(m["a1"])
    return f


def vdrop_reading_a(m):
    """The voltage-drop procedure's reading from the model, both terms from the core alone's runs."""
    # One block for both terms, since the core alone's residual offset holds its own pin current's drop.
    return mdl.voltage_drop_reading_a(m["held_core"][0], m["intrinsic_held"] - m["intrinsic_source1"], R_M)


def offset_budget(m):
    """{term: (mean, sigma)} in V of the offset at the offset bench, 10 kOhm at each input."""
    ip, im = predict(m)
    sig_d = mdl.difference_sigma_a(m["s_own"], m["s_other"])   # I_inp - I_inn, a unit moving the pins apart
    pair_sig = mdl.pair_sigma_v(A_VT, *m["pair_wl"])
    s2_sig = mdl.pelgrom_sigma_v(A_VT, *m["s2_wl"])
    # residual's spread from one unit's move, over 16 units as for the current
    s_res = (m["res_moved_offset10k"] - m["res_offset10k"]) / K_MOVE
    terms = {
        "current": (mdl.current_offset_v(ip, im, R_SRC), R_SRC * sig_d),
        "duty": (0.0, mdl.duty_offset_v(pair_sig, DUTY_ERR, F_CH)),
        "stage2": (0.0, mdl.stage2_offset_v(s2_sig, m["a1"])),
        "spike": (m["intrinsic_offset10k"], math.sqrt(16) * abs(s_res)),
    }
    terms["total"] = (sum(mean for mean, _ in terms.values()), mdl.rss(*(sig for _, sig in terms.values())))
    return terms


def wakeup_us(m, c_m=C_M, c_p=C_P, r_m=R_M, n_ready=None, t_after_edge=0.2e-6):
    """Enable to settled for en t_after_edge after a clk rising edge, in us."""
    n = m["seq"]
    seq = mdl.sequence_times_s(T_CLK, n["N_BIAS"], n["N_STATIC"], n_ready or n["N_READY"])
    c_e = electrode_c(m, c_m, c_p)
    tau_e = mdl.electrode_tau_s(r_m, c_m, c_p, m["c_s"])
    q_a, q_b = m["alt_held"][0]
    q_miss = mdl.missing_ripple_charge_c(q_a, q_b, PERIOD, tau_e)
    step_e = mdl.electrode_error_at_first_edge_v(kick_c(m, c_e), q_miss, seq["chop_en"], seq["first_edge"], tau_e, c_e, GAIN)
    tau_l = mdl.loop_tau_s(m["stab"]["crossover_khz"] * 1e3)
    t = mdl.wakeup_s(seq, PERIOD, tau_l, m["out_static"], tau_e, step_e, BAND * V_FINAL)
    return (t - t_after_edge) * 1e6


def save(m, path):
    Path(path).write_text(json.dumps(m, indent=1, default=float) + "\n")


# BENCHES

def whole_ip(result, tol):
    """The whole IP at 1.0 V and the held code, with the iin bench's own meters."""
    try:
        iin.TOL = tol
        result["found"] = iin.simulate({"vcm100": {"vcm": HELD_VCM, "code": iin.committed_code()}}, jobs=1,
                                       meter=iin.IIN_METER)["vcm100"]
    except Exception as e:  # reported by the caller, never a figure
        result["error"] = e


def agreement_floor_a(path=RESOLUTION_RECORD):
    """The agreement row's floor from its record: the one line 'floor_pa = X' there, in A."""
    if not Path(path).is_file():
        fail(f"{path}: no resolution record (make model-resolution writes it)")
    found = re.findall(r"(?m)^floor_pa = ([\d.]+)\s*$", Path(path).read_text())
    if len(found) != 1:
        fail(f"{path}: 'floor_pa = X' found {len(found)} times, not once")
    floor = float(found[0]) * 1e-12
    if floor < 0.1e-12:
        fail(f"{path}: floor {found[0]} pA is under the 0.1 pA that the row takes at least")
    return floor


def bench_model(with_ip=True, tol=1.0, records=False, floor=True):
    corner = os.environ.get("SIGNOFF_CORNER", "")
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    code = iin.committed_code()
    floor_a = agreement_floor_a() if with_ip and floor else None
    m = fit(work / "blocks", corner, code, tol, records)
    save(m, work / "model_fit.json")
    f = figures_of(m)
    for name, value in f.items():
        print(f"{name} = {value:.4f}")
    if records:
        held = m["clk_runs"].get(f"clk_c{code:02d}_{HELD_VCM:.2f}")
        for k, pin in enumerate(("inp", "inn")):
            print(f"clk_held_{pin}_pa = {held[2 + k] * 1e12:.4f}")
            print(f"model_held_residual_{pin}_pa = {(held[2 + k] - predict(m)[k]) * 1e12:.4f}")
    if not with_ip:
        return
    # After the block runs, not beside them, to keep one ngspice at a time (iin.CI_JOBS)
    result = {}
    whole_ip(result, tol)
    if "error" in result:
        raise RuntimeError(f"whole IP: {result['error']}")
    ip, im = (x * 1e12 for x in result["found"])
    print(f"iinp_pa = {ip:.4f}")
    print(f"iinn_pa = {im:.4f}")
    err = max(abs(f["model_iinp_pa"] - ip), abs(f["model_iinn_pa"] - im))
    print(f"iin_err_pa = {err:.4f}")
    if floor_a is None:
        return
    ratio = max(mdl.agreement_ratio(f[f"model_{pin}_pa"] * 1e-12, x * 1e-12, floor_a) for pin, x in (("iinp", ip), ("iinn", im)))
    print(f"agree_floor_pa = {floor_a * 1e12:.4f}")
    print(f"agree_ratio = {ratio:.4f}")


def bench_vdrop():
    code = iin.committed_code()
    outs = {}
    found = iin.simulate({"electrode": {"vcm": 1.0, "code": code},
                          "source1": {"vcm": 1.0, "code": code, "src_r": 1}}, jobs=2, outs=outs)
    for label, (ip, im) in found.items():
        print(f"iinp_{label}_pa = {ip * 1e12:.3f}")
        print(f"iinn_{label}_pa = {im * 1e12:.3f}")
        print(f"out_{label}_uv = {outs[label] * 1e6:.3f}")
    dout = outs["electrode"] - outs["source1"]
    print(f"vdrop_pa = {mdl.voltage_drop_current_a(dout, GAIN, R_M) * 1e12:.3f}")


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser()
    ap.add_argument("mode", choices=("model", "fit", "vdrop"))
    ap.add_argument("--tol", type=float, default=1.0, help="scales the front_clk, idle and whole-IP runs' tolerances")
    ap.add_argument("--records", action="store_true", help="also the runs that only the records read")
    ap.add_argument("--no-floor", action="store_true", help="no agreement figure (the resolution record's own runs)")
    args = ap.parse_args()
    modes = {"model": lambda: bench_model(True, args.tol, args.records, not args.no_floor),
             "fit": lambda: bench_model(False, args.tol, True, False), "vdrop": bench_vdrop}
    try:
        modes[args.mode]()
    except (gm.Dead, gm.NotSettled) as e:
        print(f"model {sys.argv[1]}: no figure: {e}")
        sys.exit(1)
    except (mdl.FitError, ValueError, KeyError, RuntimeError, OSError) as e:
        print(f"model {sys.argv[1]}: failed: {e}")
        sys.exit(1)

import os
import re
import sys
from pathlib import Path

import numpy as np

import deck
import gwmeas as gm

TEMPLATE = Path(__file__).with_name("core_run.sp")
PERIOD = 10e-6
# Meters read a quarter period off the edges, over 10 periods from 197.5 us. At slow the inp meter
# still moved by 0.07 pA across a window from 97.5 us (signoff sim signoff/front.toml core, schematic).
T_AVG, COUNT = 197.5e-6, 10
Q_METER = 10e-15
ELECTRODE = (1e6, 5e-12, 5e-12)  # R_m, C_m, C_p of core_run.sp
METER_AGREE = 0.5e-12
# clock amplitude of mech and mc, as in the first records (doc/iin_mechanism.md)
VAMP = 2.35
# Levels that the whole IP gives the core at each corner at the held code 8, on the schematic.
# vdd - vbp, vdd - vbpc and d1 (d2 within 0.1 mV of it) come from benches/core_levels.sp's .op,
# vamp from ampgen's own bench (doc/blocks.md, ampgen_blk). The fold's level moves by -46 and +53 mV
# at slow and fast, so the pair's drains follow the corner too. The extracted core at tt
# (signoff sim gwalen.toml core_levels --corner tt) gives the same values to the digits kept.
LEVELS = {
    "tt": {"vamp": 2.1343, "vsg_bp": 1.0780, "vsg_bpc": 1.4977, "vfold": 0.5371},
    "slow": {"vamp": 2.3836, "vsg_bp": 1.1481, "vsg_bpc": 1.5094, "vfold": 0.4908},
    "fast": {"vamp": 1.8864, "vsg_bp": 1.0068, "vsg_bpc": 1.4829, "vfold": 0.5900},
}
K = 5                            # sigmas a move
SWITCHES = ("XM1", "XM2", "XM3", "XM4")

# Kit mismatch of sg13_hv_pmos, dl and dw whatever the size. cmim area and rppd sheet move by 1 %
# a sigma, the sheet standing in for the resistor's mismatch.
SIGMA_VT_UM = 4.5e-3             # delvto, V um
SIGMA_DL = 3e-9
SIGMA_DW = 3e-9


def levels(corner):
    """The bench levels at a corner (LEVELS); a corner not in the table is an error."""
    if corner not in LEVELS:
        raise RuntimeError(f"no levels for corner '{corner}' (LEVELS has {', '.join(LEVELS)})")
    return dict(LEVELS[corner])


def subckt(netlist, name):
    """The text of subcircuit name in signoff's cell netlist."""
    m = re.search(rf"(?ims)^\.subckt {name}\b.*?^\.ends\b[^\n]*", Path(netlist).read_text())
    if not m:
        raise RuntimeError(f"{netlist}: no {name} subcircuit")
    return m[0]


def chop_subckt(netlist):
    """The chop_in subcircuit's text in signoff's cell netlist."""
    return subckt(netlist, "chop_in")


def device_lines(text):
    return [line for line in text.split("\n") if line[:1].upper() == "X"]


def rename(text, name, old="chop_in"):
    """text with subcircuit old's .subckt (and a named .ends) line renamed name."""
    return re.sub(rf"(?im)^(\.subckt|\.ends)[ \t]+{old}\b", rf"\1 {name}", text)


def first_cut(text):
    """The first cut's switches: each switch one 8 um device in place of its 1 um units."""
    out, done = [], set()
    for line in text.split("\n"):
        words = line.split()
        unit = re.fullmatch(r"(XM[1-4])[a-z]", words[0], re.I) if words else None
        if unit:
            if unit[1] not in done:
                done.add(unit[1])
                out.append(" ".join([unit[1]] + words[1:5] + ["sg13_hv_pmos", "w=8u", "l=0.45u", "ng=1", "m=1"]))
            continue
        out.append(line)
    return "\n".join(out)


def mismatch_only(text, keep):
    """mm_ok=0 on every device whose name does not start with one of keep."""
    out = []
    for line in text.split("\n"):
        words = line.split()
        if words and line[:1].upper() == "X" and not words[0].upper().startswith(keep):
            line += " mm_ok=0"
        out.append(line)
    return "\n".join(out)


def param(line, key):
    """A size parameter of an instance line, in metres (1u, 1e-6 and 1.0e-06 all read)."""
    m = re.search(rf"\b{key}=([\d.eE+-]+)(u?)\b", line)
    if not m:
        raise RuntimeError(f"no {key}= in '{line}'")
    return float(m[1]) * (1e-6 if m[2] else 1)


def moved(text, device, what, sigmas):
    """text with one device moved by sigmas of one mismatch parameter."""
    out = []
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].upper() != device.upper():
            out.append(line)
            continue
        if what in ("l", "w"):
            value = param(line, what) + sigmas * (SIGMA_DL if what == "l" else SIGMA_DW)
            out.append(re.sub(rf"\b{what}=[\d.eE+-]+u?\b", f"{what}={value:.6g}", line))
        elif what == "vt":
            area = param(line, "w") * param(line, "l") * 1e12
            gate = words[2]
            out.append(f"vdvt_{device} {gate} {gate}_{device} {sigmas * SIGMA_VT_UM / np.sqrt(area):.6g}")
            out.append(" ".join(words[:2] + [f"{gate}_{device}"] + words[3:]))
        elif what == "area":
            scale = np.sqrt(1 + 0.01 * sigmas)
            out.append(re.sub(r"\b([wl])=([\d.eE+-]+)", lambda m: f"{m[1]}={float(m[2]) * scale:.6g}", line))
        elif what == "len":
            out.append(re.sub(r"\bl=([\d.eE+-]+)", lambda m: f"l={float(m[1]) * (1 + 0.01 * sigmas):.6g}", line))
        else:
            raise ValueError(what)
    return "\n".join(out)


def variant(front, chop, pair_vt=0.0):
    """front_v over chop_v (the chopper text chop), with pair_vt in series with the pair's gate g1."""
    text, n = re.subn(r"(?im)^(xchop\s.*\s)chop_in\s*$", r"\1chop_v", rename(front, "front_v", "front"))
    if n != 1:
        raise RuntimeError("front: no single chop_in instance")
    if pair_vt:
        text, n = re.subn(r"(?im)^xpair vdda g1 ", f"vdvt_pair g1 g1_vt {pair_vt:.6g}\nxpair vdda g1_vt ", text)
        if n != 1:
            raise RuntimeError("front: no single pair instance")
    return text + "\n" + rename(chop, "chop_v")


def write(folder, chop, params, pair_vt=0.0):
    """A core deck in folder with the cell front as signoff gives it (chop None) or the variant front_v."""
    path = deck.write(TEMPLATE, folder, params)
    if chop is None:
        return path
    text = path.read_text()
    text, n = re.subn(r"(?im)^(xfront\s.*\s)front\s*$", r"\1front_v", text)
    if n != 1:
        raise RuntimeError("core_run: no single front instance")
    front = subckt(os.environ["SIGNOFF_NETLIST"], "front")
    text = text.replace("\n.end\n", "\n" + variant(front, chop, pair_vt) + "\n.end\n")
    path.write_text(text)
    return path


def currents(folder, vamp):
    """Period-averaged (I(inp), I(inn)) in pA of the run in folder, from the charge meters."""
    d = gm.read_wrdata(Path(folder) / "core.dat")
    t = d["time"]
    for gate in ("v(ga)", "v(gb)"):
        gm.require_chopping(t, d[gate], 0.8 * vamp, 2 * COUNT, T_AVG)
    try:
        inp, inn = gm.pin_currents(t, d["v(qinp)"], d["v(qinn)"], d["v(ref)"], d["v(ex)"], Q_METER,
                                   ELECTRODE, METER_AGREE, T_AVG, PERIOD, COUNT)
    except gm.Dead as e:
        raise RuntimeError(f"{folder}: {e}") from None
    return inp * 1e12, inn * 1e12


def run(cases):
    """cases: {label: (chop text, params, pair_vt)}. Returns {label: (I(inp), I(inn))} in pA."""
    top = Path(os.environ.get("SIGNOFF_DIR", "."))
    decks = {label: write(top / label, *case) for label, case in cases.items()}
    labels = list(decks)
    jobs = int(os.environ.get("CORE_JOBS", "3"))   # at most 3 cores at once
    for i in range(0, len(labels), jobs):
        deck.run_all([decks[label] for label in labels[i:i + jobs]])
    return {label: currents(decks[label].parent, cases[label][1]["vamp"]) for label in labels}


def base_levels():
    """The corner's bias and drain levels with the clock at VAMP (mech and mc)."""
    return {**levels(os.environ.get("SIGNOFF_CORNER", "")), "vamp": VAMP}


def bench_core_iin():
    params = levels(os.environ.get("SIGNOFF_CORNER", ""))
    ip, im = run({"core": (None, params, 0.0)})["core"]
    for name, value in params.items():
        print(f"{name}_v = {value:.4f}")
    print(f"iinp_pa = {ip:.3f}")
    print(f"iinn_pa = {im:.3f}")
    print(f"iin_pa = {max(abs(ip), abs(im)):.3f}")


# mech and mc read chop_in from $SIGNOFF_NETLIST, so they need the schematic (--schematic).
def bench_mech():
    chop = chop_subckt(os.environ["SIGNOFF_NETLIST"])
    units = [line.split()[0] for line in device_lines(chop) if line.split()[0].upper().startswith(SWITCHES)]
    inp_unit = next(u for u in units if u.upper().startswith("XM1"))
    inn_unit = next(u for u in units if u.upper().startswith("XM2"))
    base = base_levels()
    moves = {
        "dl_sw_inp": (inp_unit, "l"), "dl_sw_inn": (inn_unit, "l"),
        "dw_sw_inp": (inp_unit, "w"), "dvt_sw_inp": (inp_unit, "vt"),
        "dvt_clamp": ("XM5", "vt"), "dl_clamp": ("XM5", "l"),
        "area_cc": ("XC1", "area"), "area_cs_inp": ("XC4", "area"), "len_rs_inp": ("XR2", "len"),
    }
    cases = {"nominal": (chop, base, 0.0), "first_nominal": (first_cut(chop), base, 0.0),
             "first_dl_sw_inp": (moved(first_cut(chop), "XM1", "l", K), base, 0.0),
             "dvt_pair": (chop, base, K * SIGMA_VT_UM / np.sqrt(400))}
    for name, (device, what) in moves.items():
        cases[name] = (moved(chop, device, what, K), base, 0.0)
    for v in (1.7, 2.7):
        cases[f"vamp{int(v * 100)}"] = (chop, {**base, "vamp": v}, 0.0)
    found = run(cases)
    nominal, first = found["nominal"], found["first_nominal"]
    print(f"nominal_inp_pa = {nominal[0]:.3f}")
    print(f"nominal_inn_pa = {nominal[1]:.3f}")
    for label, (ip, im) in found.items():
        if label in ("nominal", "first_nominal"):
            continue
        if label.startswith("vamp"):
            print(f"i_{label}_inp_pa = {ip:.3f}")
            print(f"i_{label}_inn_pa = {im:.3f}")
            continue
        ref = first if label.startswith("first_") else nominal
        print(f"s_{label}_inp_pa = {(ip - ref[0]) / K:.3f}")
        print(f"s_{label}_inn_pa = {(im - ref[1]) / K:.3f}")


def bench_mc():
    if not os.environ.get("SIGNOFF_SEED"):
        print("core mc: no figure: no mismatch seed ($SIGNOFF_SEED is empty)")
        return
    chop = chop_subckt(os.environ["SIGNOFF_NETLIST"])
    base = base_levels()
    found = run({"cur": (chop, base, 0.0), "sw": (mismatch_only(chop, SWITCHES), base, 0.0),
                 "first": (first_cut(chop), base, 0.0)})
    for label, (ip, im) in found.items():
        print(f"{label}_inp_pa = {ip:.3f}")
        print(f"{label}_inn_pa = {im:.3f}")


if __name__ == "__main__":
    benches = {"core_iin": bench_core_iin, "mech": bench_mech, "mc": bench_mc}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        sys.exit(f"usage: core.py {'|'.join(benches)}")
    try:
        benches[sys.argv[1]]()
    except gm.Dead as e:
        print(f"core {sys.argv[1]}: no figure: {e}")
    except (ValueError, KeyError, RuntimeError) as e:
        print(f"core {sys.argv[1]}: failed: {e}")
        sys.exit(1)

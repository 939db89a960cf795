"""Command benches on the input core alone (chop_in and pair, benches/core_run.sp): what sets the
input current's spread over mismatch (design review R14).

  python3 benches/core.py mech   no mismatch: the nominal core, then one device at a time moved by
                                 K sigma of one of the kit's mismatch parameters (channel length,
                                 width, threshold; coupling and filter capacitors, series resistor,
                                 the pair's threshold). Prints each move's current per sigma at each
                                 pin (s_NAME_inp_pa, s_NAME_inn_pa), and the same for the first
                                 cut's 8 um switch, and the current at three clock amplitudes.
  python3 benches/core.py mc     one mismatch sample (signoff's seed) of three cores: as designed
                                 (cur_*), with mismatch in the input switches only (sw_*), and the
                                 first cut's switches, one 8 um device each (first_*). Prints the
                                 signed current at each pin; signoff prints their spread.
Sign of life in each run: ga and gb chop with at least 0.8 of the clock amplitude.
Works in $SIGNOFF_DIR; exits non-zero when a simulation fails.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

import deck
import gwmeas as gm

TEMPLATE = Path(__file__).with_name("core_run.sp")
PERIOD = 10e-6
T_AVG, COUNT = 97.5e-6, 10      # meters read a quarter period from the edges
Q_METER = 10e-15
ELECTRODE = (1e6, 5e-12, 5e-12)  # R_m, C_m, C_p of core_run.sp
METER_AGREE = 0.5e-12
VAMP = 2.35
K = 5
SWITCHES = ("XM1", "XM2", "XM3", "XM4")

# Kit mismatch (sg13_hv_pmos): delvto 4.5 mV um, dl and dw 3 nm, whatever the size; cmim area 1 %;
# rppd sheet 1 % stands in for its mismatch here.
SIGMA_VT_UM = 4.5e-3
SIGMA_DL = 3e-9
SIGMA_DW = 3e-9


def chop_subckt(netlist):
    """The chop_in subcircuit's text in signoff's cell netlist."""
    m = re.search(r"(?ims)^\.subckt chop_in\b.*?^\.ends\b[^\n]*", Path(netlist).read_text())
    if not m:
        raise RuntimeError(f"{netlist}: no chop_in subcircuit")
    return m[0]


def device_lines(text):
    return [line for line in text.split("\n") if line[:1].upper() == "X"]


def rename(text, name):
    return re.sub(r"(?im)^\.subckt chop_in\b", f".subckt {name}", text)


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


def write(folder, chop, params, pair_vt=0.0):
    """A core deck in folder whose front uses the chopper text chop (renamed chop_v)."""
    path = deck.write(TEMPLATE, folder, params)
    text = path.read_text()
    text, n = re.subn(r"(?im)^(xchop\s.*\s)chop_in\s*$", r"\1chop_v", text)
    if n != 1:
        raise RuntimeError("core_run: the front has no single chop_in instance")
    if pair_vt:
        text, n = re.subn(r"(?im)^xpair vdda g1 ", "vdvt_pair g1 g1_vt " + f"{pair_vt:.6g}\nxpair vdda g1_vt ", text)
        if n != 1:
            raise RuntimeError("core_run: the front has no single pair instance")
    text = text.replace("\n.end\n", "\n" + rename(chop, "chop_v") + "\n.end\n")
    path.write_text(text)
    return path


def currents(folder, vamp):
    """Period-averaged (I(inp), I(inn)) in pA of the run in folder, from the charge meters; ga, gb
    must chop, and the inp meter must agree with the electrode's own current."""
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
    jobs = int(os.environ.get("CORE_JOBS", "4"))
    for i in range(0, len(labels), jobs):
        deck.run_all([decks[label] for label in labels[i:i + jobs]])
    return {label: currents(decks[label].parent, cases[label][1]["vamp"]) for label in labels}


def bench_mech():
    chop = chop_subckt(os.environ["SIGNOFF_NETLIST"])
    units = [line.split()[0] for line in device_lines(chop) if line.split()[0].upper().startswith(SWITCHES)]
    inp_unit = next(u for u in units if u.upper().startswith("XM1"))
    inn_unit = next(u for u in units if u.upper().startswith("XM2"))
    base = {"vamp": VAMP}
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
        cases[f"vamp{int(v * 100)}"] = (chop, {"vamp": v}, 0.0)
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
    base = {"vamp": VAMP}
    found = run({"cur": (chop, base, 0.0), "sw": (mismatch_only(chop, SWITCHES), base, 0.0),
                 "first": (first_cut(chop), base, 0.0)})
    for label, (ip, im) in found.items():
        print(f"{label}_inp_pa = {ip:.3f}")
        print(f"{label}_inn_pa = {im:.3f}")


if __name__ == "__main__":
    benches = {"mech": bench_mech, "mc": bench_mc}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        sys.exit(f"usage: core.py {'|'.join(benches)}")
    try:
        benches[sys.argv[1]]()
    except gm.Dead as e:
        print(f"core {sys.argv[1]}: no figure: {e}")
    except (ValueError, KeyError, RuntimeError) as e:
        print(f"core {sys.argv[1]}: failed: {e}")
        sys.exit(1)

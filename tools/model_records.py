"""The model's records (make model-records): its agreement with the transistors, and what it says
at the corners and crossings. Writes doc/model/*.md and doc/img/model_*.png.

    python3 tools/model_records.py RUNS FITS

FITS is make model-resolution's folder, whose nominal_CORNER runs (the model_nominal bench at tt,
slow, fast) give the fits; RUNS is the folder where make model-records put its signoff runs: cross_CROSSING (at the crossings of benches/crossings.toml), iin (the iin
bench, three corners), vdrop (tt), wake_CASE (the wakeup bench with another electrode). The
transistors' figures that no run here makes come from committed records, named in each record:
doc/trim_sweep.md (16 codes, tt), doc/trim_ends.md (codes 0, 8, 15 at slow and fast) and
doc/iin_mc.md (30 mismatch samples). A fit, run or record that is missing or unread stops the
script (exit 1); a crossing where the fit failed is written down as such.
Generated files: rerun make model-records after a change that moves them.
"""

import datetime
import json
import math
import re
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import model as mb  # noqa: E402
import record  # noqa: E402

DOC = ROOT / "doc" / "model"
IMG = ROOT / "doc" / "img"
CORNERS = ("tt", "slow", "fast")
CROSSINGS = ("ss_cold_3v6", "ff_hot_3v0", "ff_rescap_wcs", "ss_rescap_bcs")
SOURCES = ["model", "benches/model.py", "benches/core_run.sp", "benches/front_clk_run.sp", "benches/noise.sp", "benches/stability.sp",
           "blocks", "netlist", "layout", "rtl", "benches/iin.py", "benches/iin_run.sp", "benches/rig.spice"]
VIEW = ("the model fitted from block runs (signoff sim, kind models) with the input core (front) extracted "
        "from its layout, capacitance only, and the other leaves from their schematics")


def pyplot():
    """matplotlib's pyplot, drawing to files (only the plotting records need it)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def die(msg):
    sys.exit(f"model_records: {msg}")


def fit_of(folder, bench, corner):
    path = Path(folder) / "spec" / bench / corner / "model_fit.json"
    if not path.exists():
        return None
    return json.loads(path.read_text())


def why_no_fit(folder, corner):
    """What stopped a fit: the block runs' 'no figure' lines, else the bench's own failure line."""
    spec = Path(folder) / "spec" / "model_fit" / corner
    found = []
    for log in sorted(spec.glob("blocks/*/run.log")):
        found += [f"{log.parent.name}: {m[1]}" for m in re.finditer(r"(?m)^\w+: no figure: (.*)$", log.read_text(errors="replace"))]
    if not found and (spec / "command.log").exists():
        found = [line for line in (spec / "command.log").read_text().splitlines() if "failed" in line][:1]
    return "; ".join(found) or "no reason found in the run's logs"


def printed(folder, bench, corner, log="command.log"):
    """{name: value} of the 'name = value' lines that a run printed (its folder under spec/BENCH is
    the corner's name, with the --at settings after it when there are any)."""
    spec = Path(folder) / "spec" / bench
    found = [spec / corner / log] if (spec / corner / log).exists() else sorted(spec.glob(f"{corner}_*/{log}"))
    if len(found) != 1:
        die(f"{spec}/{corner}*/{log}: {len(found)} files found (want one)")
    path = found[0]
    out = {m[1]: float(m[2]) for m in re.finditer(rf"(?m)^(\w+) = ({record.NUMBER})\s*$", path.read_text())}
    if not out:
        die(f"{path} holds no figures")
    return out


def table_rows(path, ncols):
    """The numeric rows of the markdown tables in a committed record: [[float, ...]]."""
    if not path.exists():
        die(f"{path} is missing")
    rows = []
    for line in path.read_text().splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.startswith("|") and len(cells) >= ncols:
            try:
                rows.append([float(c.split()[0]) for c in cells[:ncols]])
            except (ValueError, IndexError):
                continue
    if not rows:
        die(f"{path}: no table rows")
    return rows


def trim_ends_tables(path):
    """{corner: {code: (I(inp), I(inn))}} of doc/trim_ends.md."""
    out, corner = {}, None
    for line in path.read_text().splitlines():
        m = re.match(r"^(slow|fast):\s*$", line)
        if m:
            corner = m[1]
            out[corner] = {}
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if corner and line.startswith("|") and len(cells) >= 3:
            try:
                out[corner][int(cells[0].split()[0])] = (float(cells[1]), float(cells[2]))
            except ValueError:
                continue
    if set(out) != {"slow", "fast"} or any(len(v) != 3 for v in out.values()):
        die(f"{path}: no three codes at slow and at fast")
    return out


def header(title, runs, extra=""):
    return [f"# {title}", "",
            f"Generated by tools/model_records.py from what `make model-records` ran, on {datetime.date.today().isoformat()}: "
            f"{VIEW}.{(' ' + extra) if extra else ''}",
            "", record.sources_line(SOURCES), "", f"Runs: {runs}", ""]


def write(name, lines):
    DOC.mkdir(parents=True, exist_ok=True)
    (DOC / name).write_text("\n".join(lines) + "\n")


def pa(x):
    return f"{x * 1e12:.3f}"


# --- agreement (design review R26) ---------------------------------------------------------------

def agree_current(fits, runs):
    sweep = {int(r[0]): (r[1], r[2]) for r in table_rows(ROOT / "doc" / "trim_sweep.md", 4)}
    ends = trim_ends_tables(ROOT / "doc" / "trim_ends.md")
    lines = header("The model against the transistors: input current at trim codes 0, 8 and 15", runs,
                   "The transistors' figures are the whole IP's (extracted core) in the records of make trim-sweep "
                   "(typical, doc/trim_sweep.md) and make trim-ends (slow and fast, doc/trim_ends.md).")
    lines += ["1.0 V common mode; the model at each code's clock amplitude from ampgen's run at that code.", "",
              "| corner | code | vamp, V | model I(inp), pA | transistors I(inp), pA | model I(inn), pA | transistors I(inn), pA | worse difference, pA |",
              "|---|---|---|---|---|---|---|---|"]
    worst = 0.0
    for corner in CORNERS:
        m = fits[corner]
        for code in (0, 8, 15):
            ip, im = mb.predict(m, dv=m["swing"][str(code)])
            t = sweep[code] if corner == "tt" else ends[corner][code]
            d = max(abs(ip * 1e12 - t[0]), abs(im * 1e12 - t[1]))
            worst = max(worst, d)
            lines.append(f"| {corner} | {code} | {m['swing'][str(code)]:.3f} | {pa(ip)} | {t[0]:.3f} | {pa(im)} | {t[1]:.3f} | {d:.3f} |")
    lines += ["", f"Largest difference: {worst:.2f} pA, against the specification's 20 pA for the model at 1.0 V. "
              "The model's charge per period is fitted on the core on the IP's own clock path, bias and fold at codes 0 "
              "and 15 and 0.5 and 1.6 V (benches/front_clk_run.sp): codes 0 and 15 are the fit's amplitudes, judged here "
              "at 1.0 V, where it was not fitted; code 8 at 1.0 V is the agreement row's point.", ""]
    write("agree_current.md", lines)


def agree_slope(fits, iin_runs, runs):
    lines = header("The model against the transistors: input current over the common mode", runs,
                   "The transistors' figures: the iin bench (whole IP, extracted core) run by make model-records.")
    lines += ["| corner | pin | 0.5 V model / transistors, pA | 1.0 V | 1.6 V | largest slope model / transistors, pA/V |",
              "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        f = printed(iin_runs, "iin", corner)
        for k, pin in enumerate(("inp", "inn")):
            model = [mb.predict(fits[corner], vcm=v)[k] * 1e12 for v in mb.VCMS]
            trans = [f[f"iin{pin[2]}_vcm{int(v * 100):03d}_pa"] for v in mb.VCMS]
            sm = max(abs(b - a) / (y - x) for a, b, x, y in zip(model, model[1:], mb.VCMS, mb.VCMS[1:]))
            st = max(abs(b - a) / (y - x) for a, b, x, y in zip(trans, trans[1:], mb.VCMS, mb.VCMS[1:]))
            cells = " | ".join(f"{a:.3f} / {b:.3f}" for a, b in zip(model, trans))
            lines.append(f"| {corner} | {pin} | {cells} | {sm:.3f} / {st:.3f} |")
    lines += ["", "Both are a few tenths of a pA over the range, near the iin bench's resolution of about 0.03 pA a "
              "point (make iin-tolerance, on the schematic). The model is linear in the common mode between its fit's "
              "0.5 and 1.6 V; 1.0 V is predicted.", ""]
    write("agree_slope.md", lines)


def agree_mismatch(fits, runs):
    rows = table_rows(ROOT / "doc" / "iin_mc.md", 3)
    n = len(rows)
    for k, pin in enumerate(("inp", "inn")):
        vals = [r[1 + k] for r in rows]
        mean = sum(vals) / n
        sd = math.sqrt(sum((v - mean) ** 2 for v in vals) / (n - 1))
        if k == 0:
            sd_p, mean_p = sd, mean
        else:
            sd_n, mean_n = sd, mean
    diffs = [r[1] - r[2] for r in rows]
    mean_d = sum(diffs) / n
    sd_d = math.sqrt(sum((v - mean_d) ** 2 for v in diffs) / (n - 1))
    m = fits["tt"]
    sig = mb.mdl.mismatch_sigma_a(m["s_own"], m["s_other"]) * 1e12
    sig_d = mb.mdl.difference_sigma_a(m["s_own"], m["s_other"]) * 1e12
    lines = header("The model against the transistors: input current over mismatch", runs,
                   f"The transistors' figures: make iin-mc's {n} samples (doc/iin_mc.md, whole IP, extracted core, typical).")
    lines += ["sigma = sqrt(8 (S_own^2 + S_other^2)), S the pins' move per sigma of one ip-side switch unit's channel "
              f"length (3 nm; the unit moved by {mb.K_MOVE} sigma in the drawn core alone, found by its terminals): "
              f"S_own = {m['s_own'] * 1e12:.3f} pA (inp), S_other = {m['s_other'] * 1e12:.3f} pA (inn).", "",
              "| pin | model sigma, pA | transistors sigma, pA | transistors mean, pA |", "|---|---|---|---|",
              f"| inp | {sig:.2f} | {sd_p:.2f} | {mean_p:.2f} |", f"| inn | {sig:.2f} | {sd_n:.2f} | {mean_n:.2f} |",
              f"| inp - inn | {sig_d:.2f} | {sd_d:.2f} | {mean_d:.2f} |", "",
              "The difference's sigma is 4 abs(S_own - S_other): a unit moves the pins in opposite senses, so their "
              "difference spreads more than either pin and the offset's current term follows it.", "",
              f"The model gives {sig / sd_p:.2f} of the measured spread: it holds only the switches' channel length, "
              "the largest of the mechanisms that make iin-mechanism measured one by one (doc/iin_mechanism.md); the "
              "others (width, threshold, the capacitors) are not in it.", ""]
    write("agree_mismatch.md", lines)


def agree_noise(fits, runs):
    lines = header("The model against the transistors: noise at 100 kHz", runs,
                   "The transistors' figures: the same block run's .noise (static phase A, closed gain-100 loop), "
                   "each group the root-sum-square of its devices' shares.")
    lines += ["The model: S_I = 4 k T n gamma(IC) gm (1 + f_knee / f) for each device (n = 1 + gmb/gm, IC from gm/I_D, "
              "f_knee the device's own knee at its operating point), over the pair's gm squared; 4 k T R for the "
              "switches' R_on (1/gds of the units on in phase A), the series resistors and Rg || Rf.", "",
              "| corner | group | model, nV/rtHz | .noise, nV/rtHz |", "|---|---|---|---|"]
    for corner in CORNERS:
        f = figures_of(fits[corner])
        for g in ("pair", "sinks", "mirror", "switches", "series_r", "network"):
            lines.append(f"| {corner} | {g} | {f[f'model_vn_{g}_nv']:.2f} | {f[f'spice_vn_{g}_nv']:.2f} |")
        lines.append(f"| {corner} | **total** | **{f['model_vn_nv']:.2f}** | **{f['spice_vn_nv']:.2f}** |")
    lines += ["", "The .noise total also holds the devices that the model leaves out (cascodes, stage 2, bias); "
              "ngspice has no periodic noise analysis, so both are the static circuit's floor at the chopping "
              "frequency, an estimate.", ""]
    write("agree_noise.md", lines)


def agree_wakeup(fits, wake, runs):
    lines = header("The model against the transistors: wake-up", runs,
                   "The transistors' figures: the wakeup bench (whole IP, extracted core, en 0.2 us after a clk edge) "
                   "with the bench's electrode and with more capacitance from the pad, run by make model-records.")
    lines += ["The model: the sequencer's counts, then the output's period averages from the first chopping edge: "
              "the electrode's error there (the charge q_kick that chop_en's edge drew from it: its node's step in the "
              "opamp's start-up transient times C_m + C_p + C_s, C_s from the extracted netlist, shared with the gate side as "
              "the kick runs at C_p = 5 and 50 pF show; decayed with R_m (C_m + C_p + C_s)), less the charge that the steady chopping edges "
              "before the first would have left, from the core alone's edge charges), decaying with the electrode, "
              "and the static phase's offset, decaying with the loop's 1/(2 pi f_c); settled one period after the "
              "last period outside 0.1 %.", "",
              "The kick runs are at C_p = 5 and 50 pF; the other electrodes here are points the model was not "
              "fitted on. N_READY needed is the least count after run that rises after the output has settled "
              "(wakeup_rc.md's rule), from the model's time and from the transistors'.", "",
              "| corner | C_p, pF | in the kick fit | model, us | transistors, us | ready - settled (transistors), us | N_READY needed model / transistors | q_kick model / bench's first-edge charge, fC |",
              "|---|---|---|---|---|---|---|---|"]
    n = fits["tt"]["seq"]
    t_run = (2 + n["N_BIAS"] + n["N_STATIC"]) * mb.T_CLK * 1e6 - 0.2
    need = lambda t_us: max(0, math.ceil((t_us - t_run) / (mb.T_CLK * 1e6) - 1e-9))
    for (corner, cp), folder in sorted(wake.items()):
        f = printed(folder, "wakeup", corner, "post.log")
        model = mb.wakeup_us(fits[corner], c_p=cp * 1e-12)
        settle = f.get('t_settle_us', float('nan'))
        fitted = "yes" if any(abs(cp * 1e-12 - c) < 1e-15 for c in (mb.C_P, mb.C_P_KICK2)) else "no"
        lines.append(f"| {corner} | {cp:g} | {fitted} | {model:.1f} | {settle:.1f} | "
                     f"{f.get('ready_after_us', float('nan')):.1f} | {need(model)} / {need(settle) if settle == settle else '-'} | "
                     f"{mb.kick_c(fits[corner], mb.electrode_c(fits[corner], c_p=cp * 1e-12)) * 1e15:.2f} / "
                     + (f"{f['q_first_pc'] * 1e3:.2f} |" if "q_first_pc" in f else "not printed (the bench refused its figure: ready rose first) |"))
    diffs = []
    for (corner, cp), folder in sorted(wake.items()):
        f = printed(folder, "wakeup", corner, "post.log")
        diffs.append(mb.wakeup_us(fits[corner], c_p=cp * 1e-12) - f["t_settle_us"])
    early = [d for d in diffs if d < -1e-6]
    lines += ["", "The model is judged on whole chopping periods, as the bench is: a difference is a multiple of 10 us. "
              + (f"It reads earlier than the transistors in {len(early)} of {len(diffs)} cases, by up to {-min(early):.0f} us: "
                 "a count set from the model alone could raise ready that much before the output settles."
                 if early else "It never reads earlier than the transistors here; where it differs it reads later, "
                 "on the side of a later ready."), ""]
    write("agree_wakeup.md", lines)


def agree_vdrop(fits, vdrop_runs, runs):
    f = printed(vdrop_runs, "vdrop", "tt")
    m = figures_of(fits["tt"])
    lines = header("The model against the transistors: the voltage-drop procedure", runs,
                   "The transistors' figures: the whole IP (extracted core) at 1.0 V, held code, typical, once with the "
                   "1 MOhm electrode and once with a 1 Ohm source (the pad's and the electrode's capacitors kept), "
                   "as the reference's section 4.2 measures input current (its Equation 22).")
    lines += ["| quantity | model | transistors |", "|---|---|---|",
              f"| I(inp), pin meter, electrode, pA | {m['model_iinp_pa']:.3f} | {f['iinp_electrode_pa']:.3f} |",
              f"| voltage-drop reading, pA | {m['model_vdrop_pa']:.3f} | {f['vdrop_pa']:.3f} |",
              f"| output with the electrode - with 1 Ohm, uV | {m['model_vdrop_pa'] * 100:.1f} | "
              f"{f['out_electrode_uv'] - f['out_source1_uv']:.1f} |", "",
              "Both readings are in the procedure's own sign (the reference's section 4.2: the current out of the pin, "
              "which raises the input by I R_m), so a pure pin current into the IP reads as its negative through both "
              "(tests/test_model.py). The model's reading is the pin's drop, -I(inp) R_m, plus the change of the core's "
              "intrinsic offset (its residual offset less the pins' own drops, from the core alone's demodulated drain "
              "current) between the 1 Ohm source and the 1 MOhm electrode, over 1 MOhm. The output's period average "
              "resolves about 0.5 uV at the input, so the reading resolves about 0.5 pA.", ""]
    write("agree_vdrop.md", lines)


# --- records that use the model -------------------------------------------------------------------

def figures_of(m):
    return mb.figures_of(m)


def spread(values):
    """(mean, sample sigma) of recorded samples."""
    n = len(values)
    if n < 2:
        die(f"{n} recorded samples: no spread")
    mean = sum(values) / n
    return mean, math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1))


def recorded_mismatch():
    """The recorded spreads that the budget takes where the model's own mismatch is incomplete:
    {'inp', 'inn', 'diff'}: (mean, sigma) in pA from make iin-mc's samples (doc/iin_mc.md), and
    'vos': (mean, sigma) in uV from make offset-mc's samples (doc/offset_mc.md), with the counts."""
    rows = table_rows(ROOT / "doc" / "iin_mc.md", 3)
    out = {"inp": spread([r[1] for r in rows]), "inn": spread([r[2] for r in rows]),
           "diff": spread([r[1] - r[2] for r in rows]), "n_iin": len(rows)}
    vos = table_rows(ROOT / "doc" / "offset_mc.md", 2)
    out["vos"], out["n_vos"] = spread([r[1] for r in vos]), len(vos)
    return out


def budget(fits, crossing_fits, runs, runs_dir):
    rec = recorded_mismatch()
    lines = header("The error budget from the model, at the corners and the crossings", runs,
                   f"The spreads over mismatch are the recorded ones, read from doc/iin_mc.md ({rec['n_iin']} samples, "
                   f"whole IP, typical) and doc/offset_mc.md ({rec['n_vos']} samples of the offset bench, typical), since "
                   "the model's own spread holds only the input switches' channel length (doc/model/agree_mismatch.md).")
    lines += ["Each term against the specification's limit, with its margin. Input current: the model's worse pin at the "
              "corner, plus 3 sigma of the recorded pin spread; offset: the model's mean at the offset bench's 10 kOhm "
              "sources (its intrinsic offset and the pins' currents through the sources), plus 3 sigma of the recorded "
              "offset spread; noise: the model's thermal and knee terms; wake-up: en just after a clk edge. The recorded "
              "spreads were measured at typical only and are taken at every corner and crossing.", "",
              "| corner | iin, pA (<= 100) | offset, uV (<= 20) | noise, nV/rtHz (<= 30) | wake-up, us (<= 150) |",
              "|---|---|---|---|---|"]
    sig_pin = max(rec["inp"][1], rec["inn"][1])
    for corner, m in list(fits.items()) + list(crossing_fits.items()):
        if m is None:
            lines.append(f"| {corner} | no fit: {why_no_fit(Path(runs_dir) / f'cross_{corner}', corner)} | | | |")
            continue
        f = figures_of(m)
        iin = max(abs(f["model_iinp_pa"]), abs(f["model_iinn_pa"])) + 3 * sig_pin
        vos = abs(f["model_vos_total_uv"]) + 3 * rec["vos"][1]
        cells = [(iin, 100), (vos, 20), (f["model_vn_nv"], 30), (f["model_wakeup_us"], 150)]
        lines.append(f"| {corner} | " + " | ".join(f"{v:.2f} (margin {lim - v:.2f})" for v, lim in cells) + " |")
    tt = figures_of(fits["tt"])
    lines += ["", "Recorded spreads against the model's own, typical:", "",
              "| quantity | recorded mean | recorded sigma | model's sigma (switch length only) |", "|---|---|---|---|",
              f"| I(inp), pA | {rec['inp'][0]:.2f} | {rec['inp'][1]:.2f} | {tt['model_sigma_pa']:.2f} |",
              f"| I(inn), pA | {rec['inn'][0]:.2f} | {rec['inn'][1]:.2f} | {tt['model_sigma_pa']:.2f} |",
              f"| I(inp) - I(inn), pA | {rec['diff'][0]:.2f} | {rec['diff'][1]:.2f} | {tt['model_sigma_diff_pa']:.2f} |",
              f"| offset, 10 kOhm sources, uV | {rec['vos'][0]:.2f} | {rec['vos'][1]:.2f} | {tt['model_vos_total_sigma_uv']:.2f} |",
              "", f"At typical the recorded offset itself reads {rec['vos'][0]:.2f} + 3 x {rec['vos'][1]:.2f} = "
              f"{rec['vos'][0] + 3 * rec['vos'][1]:.2f} uV, against the budget's {abs(tt['model_vos_total_uv']) + 3 * rec['vos'][1]:.2f}: "
              f"the model's mean ({tt['model_vos_total_uv']:.2f} uV, mostly the core alone's demodulated spikes) is "
              f"{rec['vos'][0] - tt['model_vos_total_uv']:.2f} uV under the recorded mean, so the offset column understates "
              "the offset by about that at every corner.",
              "", "The offset's current term spreads with the pins' difference (I(inp) - I(inn) through 10 kOhm: "
              f"{10e3 * rec['diff'][1] * 1e-12 * 1e6:.3f} uV sigma from the recorded difference); most of the recorded offset spread "
              "is not in the model (signoff/pending, model_offset_spread).",
              "", "Offset terms at typical, the model's (mean / sigma, uV): " + ", ".join(
        f"{t_} {tt[f'model_vos_{t_}_uv']:.3f} / {tt[f'model_vos_{t_}_sigma_uv']:.3f}"
        for t_ in ("current", "duty", "stage2", "spike")) + ".", ""]
    write("budget.md", lines)


def iin_vcm(fits, runs):
    vs = [round(0.5 + 0.05 * k, 2) for k in range(23)]
    lines = header("Input current over the common mode, 0.5 to 1.6 V in 0.05 V steps (the model)", runs)
    lines += ["| V_cm, V | " + " | ".join(f"{c} inp, pA | {c} inn, pA" for c in CORNERS) + " |",
              "|---|" + "---|" * 6]
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(4.6, 3.0))
    curves = {c: [mb.predict(fits[c], vcm=v) for v in vs] for c in CORNERS}
    for k, v in enumerate(vs):
        lines.append(f"| {v:.2f} | " + " | ".join(f"{pa(curves[c][k][0])} | {pa(curves[c][k][1])}" for c in CORNERS) + " |")
    for c, style in zip(CORNERS, ("k", "b", "r")):
        ax.plot(vs, [x[0] * 1e12 for x in curves[c]], style + "-", label=f"{c} inp")
        ax.plot(vs, [x[1] * 1e12 for x in curves[c]], style + "--", label=f"{c} inn")
    ax.set_xlabel("common mode, V")
    ax.set_ylabel("input current, pA")
    ax.set_title("model, fitted on the extracted core (make model-records)", fontsize=8)
    ax.legend(fontsize=6, ncol=3)
    fig.tight_layout()
    IMG.mkdir(parents=True, exist_ok=True)
    fig.savefig(IMG / "model_iin_vcm.png", dpi=110)
    lines += ["", "The model is linear in the common mode, fitted at 0.5 and 1.6 V (codes 0 and 15) and predicted between.", ""]
    write("iin_vcm.md", lines)


def iin_trim(fits, runs):
    lines = header("Input current against the trim code at the three corners (the model)", runs)
    lines += ["1.0 V common mode; each code at ampgen's amplitude for it at the corner.", "",
              "| code | " + " | ".join(f"{c} vamp, V | {c} inp, pA | {c} inn, pA" for c in CORNERS) + " |",
              "|---|" + "---|" * 9]
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(4.6, 3.0))
    for code in range(16):
        cells = []
        for c in CORNERS:
            ip, im = mb.predict(fits[c], dv=fits[c]["swing"][str(code)])
            cells.append(f"{fits[c]['swing'][str(code)]:.3f} | {pa(ip)} | {pa(im)}")
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    for c, style in zip(CORNERS, ("k", "b", "r")):
        pts = [mb.predict(fits[c], dv=fits[c]["swing"][str(k)]) for k in range(16)]
        ax.plot(range(16), [x[0] * 1e12 for x in pts], style + "-o", ms=2, label=f"{c} inp")
        ax.plot(range(16), [x[1] * 1e12 for x in pts], style + "--o", ms=2, label=f"{c} inn")
    ax.set_xlabel("trim code")
    ax.set_ylabel("input current, pA")
    ax.set_title("model, fitted on the extracted core (make model-records)", fontsize=8)
    ax.legend(fontsize=6, ncol=3)
    fig.tight_layout()
    fig.savefig(IMG / "model_iin_trim.png", dpi=110)
    lines += ["", "The model is linear in the clock amplitude between its fit's codes 0 and 15; the codes between are predicted.", ""]
    write("iin_trim.md", lines)


def wakeup_rc(fits, runs):
    caps = (5, 10, 15, 20, 30, 40, 50)
    rs = (0.1e6, 0.3e6, 1e6, 3e6, 10e6)
    n = fits["tt"]["seq"]
    t_run = (2 + n["N_BIAS"] + n["N_STATIC"]) * mb.T_CLK * 1e6 - 0.2      # run, us after en
    t_ready = t_run + n["N_READY"] * mb.T_CLK * 1e6
    lines = header("Wake-up against the electrode's capacitance and resistance (the model)", runs)
    lines += [f"en 0.2 us after a clk edge; the electrode R_m || C_m = 5 pF, C_p from the pad; ready is "
              f"{n['N_READY']} clk periods after run (the RTL's N_READY): {t_ready:.1f} us after en. A time above "
              f"that means that ready rises before the output has settled; the last column is the least N_READY "
              f"that serves the point at every corner (ready {t_run:.1f} + 5 N_READY us after en).", "",
              "| R_m, MOhm | C_p, pF | tau, us | " + " | ".join(f"{c}, us" for c in CORNERS) + " | N_READY needed |",
              "|---|---|---|---|---|---|---|"]
    points = []
    for r in rs:
        for cp in caps:
            t = {c: mb.wakeup_us(fits[c], c_p=cp * 1e-12, r_m=r) for c in CORNERS}
            tau = max(mb.mdl.electrode_tau_s(r, mb.C_M, cp * 1e-12, fits[c]["c_s"]) for c in CORNERS) * 1e6
            need = max(0, math.ceil((max(t.values()) - t_run) / (mb.T_CLK * 1e6) - 1e-9))
            points.append((tau, max(t.values()) <= t_ready + 1e-9))
            lines.append(f"| {r / 1e6:g} | {cp} | {tau:.1f} | " + " | ".join(f"{t[c]:.1f}" for c in CORNERS) + f" | {need} |")
    points.sort()
    first_bad = next((tau for tau, ok in points if not ok), None)
    served = [tau for tau, ok in points if ok and (first_bad is None or tau < first_bad)]
    lines += ["", (f"Every point of the grid with a source time constant up to {max(served):.1f} us is served by "
                   f"the default count at every corner; the first that is not has {first_bad:.1f} us."
                   if first_bad is not None else "Every point of the grid is served by the default count."),
              "The model reads whole chopping periods; its agreement with whole-IP runs is in "
              "doc/model/agree_wakeup.md.", ""]
    write("wakeup_rc.md", lines)


def fit_table(fits, crossing_fits, runs):
    lines = header("The model's parameters at each corner", runs)
    lines += ["The charge per period at each pin, q = q0 + k_amp (dV - dV_held) + k_cm (V_cm - 1.0 V), given as currents "
              "(times f_ch = 100 kHz); the residual is the fit's largest over its four runs, as a current.", "",
              "| corner | vamp held, V | f q0 inp / inn, pA | f k_amp inp / inn, pA/V | f k_cm inp / inn, pA/V | fit residual, pA | leak at 1.0 V inp / inn, pA | S_own / S_other, pA | C_s, pF | kick, mV | f_c, kHz | A1, dB |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, m in list(fits.items()) + list(crossing_fits.items()):
        if m is None:
            lines.append(f"| {corner} | no fit |" + " |" * 11)
            continue
        f = figures_of(m)
        lines.append(f"| {corner} | {m['swing'][str(m['code'])]:.3f} | {f['model_i0_inp_pa']:.3f} / {f['model_i0_inn_pa']:.3f} | "
                     f"{f['model_di_damp_inp_pa_v']:.3f} / {f['model_di_damp_inn_pa_v']:.3f} | "
                     f"{f['model_di_dvcm_inp_pa_v']:.3f} / {f['model_di_dvcm_inn_pa_v']:.3f} | {f['model_fit_residual_pa']:.4f} | "
                     f"{f['model_leak_inp_pa']:.3f} / {f['model_leak_inn_pa']:.3f} | {m['s_own'] * 1e12:.3f} / {m['s_other'] * 1e12:.3f} | "
                     f"{m['c_s'] * 1e12:.3f} | {m['kick_dv'] * 1e3:.3f} | {m['stab']['crossover_khz']:.1f} | {20 * math.log10(m['a1']):.1f} |")
    write("fit.md", lines + [""])


def main(runs_dir, fits_dir):
    top = Path(runs_dir)
    fits = {}
    for c in CORNERS:
        fits[c] = fit_of(Path(fits_dir) / f"nominal_{c}", "model_nominal", c)
        if fits[c] is None:
            die(f"no fit at {c} under {fits_dir}/nominal_{c}")
    crossing_fits = {x: fit_of(top / f"cross_{x}", "model_fit", x) for x in CROSSINGS}
    wake = {}
    for folder in sorted(top.glob("wake_*")):
        m = re.fullmatch(r"wake_(\w+?)_cp(\d+)", folder.name)
        if m:
            wake[(m[1], int(m[2]))] = folder
    if not wake:
        die("no wake-up runs")
    runs = (f"make model-records (the fits at tt, slow and fast of make model-resolution's model_nominal runs, {fits_dir}; "
            f"benches/crossings.toml model_fit at its four crossings; iin at the three corners; vdrop at tt; "
            f"wakeup with C_p = {', '.join(f'{cp} pF at {c}' for c, cp in sorted(wake))}), folder {top}.")
    fit_table(fits, crossing_fits, runs)
    agree_current(fits, runs)
    agree_slope(fits, top / "iin", runs)
    agree_mismatch(fits, runs)
    agree_noise(fits, runs)
    agree_wakeup(fits, wake, runs)
    agree_vdrop(fits, top / "vdrop", runs)
    budget(fits, crossing_fits, runs, top)
    iin_vcm(fits, runs)
    iin_trim(fits, runs)
    wakeup_rc(fits, runs)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: model_records.py RUNS FITS")
    main(sys.argv[1], sys.argv[2])

import datetime
import math
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "gwalen.limits.toml"
NUMBER = r"-?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"

TITLES = {
    "trim-sweep": "Input current against the trim code (1.0 V common mode, 27 C, typical)",
    "iin-tolerance": "The iin bench with its transient tolerances halved (typical)",
    "blocks": "Each block's own bench at the three corners and at the R7 crossing",
    "iin-mc": "Input current over mismatch (iin_mc: 1.0 V common mode, committed trim code, typical)",
    "iin-mechanism": "What sets the input current's spread over mismatch (the input core alone, typical)",
    "crossings": "Each block's own bench at the corner crossings (outside CI)",
    "r1-check": "The fold's devices between the choppers: 1 mV on one gate, and the folding-node dip (design review R1, outside CI)",
    "trim-ends": "Input current at trim codes 0, the held code and 15, at slow and fast (design review R2, outside CI)",
    "iin-window": "The input-current meters' window: the iin bench's points run to 300 us (design review R29, outside CI)",
    "offset-window": "The offset bench's window: its circuit run to 190 us on mismatch samples (design review R29, outside CI)",
    "least-gain": "The least stable closed-loop gain: the stability loop at gains 1 to 100 (design review R17, R27, outside CI)",
    "closed-window": "The closed bench's timeline against one 40 us shorter (design review R29, R34, outside CI)",
    "wakeup-window": "The wake-up benches' shorter run: their decks against their stop before the cut (design review R29, R34, outside CI)",
    "wakeup-range": "Wake-up over the common-mode and output ranges, at the corner crossings and over mismatch (outside CI)",
    "iin-window-point": "The trim and iin_mc benches' window: their point run to 300 us, nominal and on mismatch samples (design review R29, R34, outside CI)",
}
MOVES = {
    "dl_sw_inp": "channel length of one switch unit on inp (kit: 3 nm)",
    "dl_sw_inn": "channel length of one switch unit on inn",
    "dw_sw_inp": "width of one switch unit on inp (kit: 3 nm)",
    "dvt_sw_inp": "threshold of one switch unit on inp (kit: 4.5 mV um / sqrt(W L))",
    "dvt_clamp": "threshold of one clamp",
    "dl_clamp": "channel length of one clamp",
    "area_cc": "one coupling capacitor (1 % of its area)",
    "area_cs_inp": "C_s on inp (1 % of its area)",
    "len_rs_inp": "R_s on inp (1 % of its length)",
    "dvt_pair": "threshold of one input-pair device",
    "first_dl_sw_inp": "channel length of one first-cut switch on inp (one 8 um device)",
}
VARIANTS = {"cur": "as designed (four 1 um units a switch)", "sw": "as designed, mismatch in the input switches only",
            "first": "first cut's switches (one 8 um device each)"}
PINS = {"iinp_pa": "I(inp)", "iinn_pa": "I(inn)"}


def iin_mc_samples(text):
    """The command that made the log and each sample's currents: (command, {seed: {figure: pA}}).

    Exits when the command line is missing, a sample line is anything but 'FIGURE = number'
    (a 'no figure' or a failure is such a line), a sample lacks a figure or has one twice, or
    the samples are not as many as asked."""
    command = re.search(r"(?m)^command: (.*--samples (\d+).*)$", text)
    if not command:
        sys.exit("record: the log lacks the line 'command: ... --samples N'")
    asked = int(command[2])
    found = {}
    for _corner, seed, rest in re.findall(r"(?m)^(\w+?)_sample_(\d+): (.*)$", text):
        figure = re.fullmatch(rf"\s*(iin[pn]_pa) = ({NUMBER})\s*", rest)
        if not figure or not math.isfinite(float(figure[2])):
            sys.exit(f"record: sample {seed} printed '{rest.strip()}', not 'iinp_pa = number' or 'iinn_pa = number'")
        sample = found.setdefault(int(seed), {})
        if figure[1] in sample:
            sys.exit(f"record: sample {seed} printed {figure[1]} twice")
        sample[figure[1]] = float(figure[2])
    for seed, sample in sorted(found.items()):
        if lacking := [name for name in PINS if name not in sample]:
            sys.exit(f"record: sample {seed} printed no {', '.join(lacking)}")
    if len(found) != asked:
        sys.exit(f"record: the log holds {len(found)} samples, and {asked} were asked for")
    return command[1], found


def iin_mc_spread(text, found):
    """Each figure's least and greatest value as signoff printed them ('iinp_pa=a..b(sigma s)')
    must be those of the samples read here: the samples are the ones that signoff ran."""
    summary = re.search(r"(?m)^iin_mc \S+ mismatch: (.*)$", text)
    if not summary:
        sys.exit("record: the log lacks signoff's line 'iin_mc ... mismatch: ...'")
    for name in PINS:
        spread = re.search(rf"\b{name}=(\S+?)\.\.(\S+?)\(sigma", summary[1])
        values = [sample[name] for sample in found.values()]
        if not spread or spread.groups() != (f"{min(values):.5g}", f"{max(values):.5g}"):
            sys.exit(f"record: signoff printed {name} over '{spread[0] if spread else 'nothing'}', "
                     f"and the samples here span {min(values):.5g}..{max(values):.5g}")


def limits(figure):
    """The (min, max) of the locked rows on this figure."""
    rows = [row for row in tomllib.loads(LIMITS.read_text()).get("spec", []) if row.get("figure") == figure]
    if not rows:
        sys.exit(f"record: {LIMITS.name} has no row on {figure}")
    return [(row.get("min"), row.get("max")) for row in rows]


def spread_3sigma(values):
    """mean, sample standard deviation (n - 1), mean - 3 sigma, mean + 3 sigma."""
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def iin_mc_body(text):
    command, found = iin_mc_samples(text)
    iin_mc_spread(text, found)
    body = [f"Command: `{command}`; one ngspice run a sample, the seed being signoff's mismatch seed.", "",
            "| seed | I(inp), pA | I(inn), pA |", "|---|---|---|"]
    body += [f"| {seed} | {sample['iinp_pa']:.3f} | {sample['iinn_pa']:.3f} |" for seed, sample in sorted(found.items())]
    body += ["", f"Over the {len(found)} samples (sigma: sample standard deviation, n - 1):", "",
             "| pin | mean, pA | sigma, pA | mean - 3 sigma, pA | mean + 3 sigma, pA | rows' limits, pA |",
             "|---|---|---|---|---|---|"]
    for name, pin in PINS.items():
        mean, sigma, low, high = spread_3sigma([sample[name] for sample in found.values()])
        bars = "; ".join(f"{lo} .. {hi}" for lo, hi in limits(f"iin_mc.{name}"))
        body.append(f"| {pin} | {mean:.2f} | {sigma:.2f} | {low:.2f} | {high:.2f} | {bars} |")
    rows = re.findall(r"(?m)^row iin_mismatch_\w+, .*$", text)
    if len(rows) != 2:
        sys.exit(f"record: the log holds {len(rows)} of signoff's two lines on the rows iin_mismatch_inp, _inn")
    body += ["", f"signoff's own lines on the rows (statistic 3sigma, here over {len(found)} samples):", ""]
    body += [f"    {row}" for row in rows] + [""]
    return body


def iin_mechanism_body(text):
    """Tables of the core's sensitivities per sigma (core_mech) and of its spread over mismatch
    (core_mc); exits when a move, a variant or a figure is missing."""
    mech = re.search(r"(?m)^core_mech tt: (.*)$", text)
    mc = re.search(r"(?m)^core_mc tt mismatch: (.*)$", text)
    samples = re.search(r"--samples (\d+)", text)
    if not (mech and mc and samples):
        sys.exit("record: the log lacks core_mech's figures, core_mc's spread or its sample count")
    figures = dict(re.findall(rf"(\w+)=({NUMBER})\b", mech[1]))
    body = ["The core (chop_in and pair) with bench clocks at 2.35 V, 1.0 V common mode, typical. Each row",
            "moves one device by 5 sigma of one of the kit's mismatch parameters and gives the change of",
            "the period-averaged pin currents per sigma (`make iin-mechanism`: core_mech).", "",
            "| device moved | inp, pA per sigma | inn, pA per sigma |", "|---|---|---|"]
    def pin_pair(name, what, digits):
        pair = [figures.get(name.format(pin=pin)) for pin in ("inp", "inn")]
        if None in pair:
            sys.exit(f"record: core_mech printed no {name.format(pin='*')}")
        return f"| {what} | {float(pair[0]):.{digits}f} | {float(pair[1]):.{digits}f} |"

    body += [pin_pair(f"s_{key}_{{pin}}_pa", what, 3) for key, what in MOVES.items()]
    body += ["", "Without mismatch, against the clock amplitude:", "",
             "| clock amplitude, V | inp, pA | inn, pA |", "|---|---|---|"]
    amplitude = {"1.70": "i_vamp170_{pin}_pa", "2.35": "nominal_{pin}_pa", "2.70": "i_vamp270_{pin}_pa"}
    body += [pin_pair(name, volts, 2) for volts, name in amplitude.items()]
    body += ["",
             f"Spread over {samples[1]} fixed-seed samples (core_mc; the pair keeps its own mismatch in each):", "",
             "| core | inp, sigma pA | inn, sigma pA |", "|---|---|---|"]
    for key, what in VARIANTS.items():
        sig = [re.search(rf"\b{key}_{pin}_pa=\S+\(sigma ({NUMBER})\)", mc[1]) for pin in ("inp", "inn")]
        if None in sig:
            sys.exit(f"record: core_mc printed no spread of {key}")
        body.append(f"| {what} | {float(sig[0][1]):.2f} | {float(sig[1][1]):.2f} |")
    return body + [""]


def trim_sweep_body(text, resolution=None):
    """The sweep's table (both pins and the worse one) and where its least worse-pin current lies:
    a code whose neighbours both lie above it by more than resolution (pA), or none."""
    if resolution is None:
        sys.path.insert(0, str(ROOT / "benches"))
        from iin import TRIM_RESOLUTION_PA as resolution
    pins = {pin: dict(re.findall(rf"i_code_(\d\d)_{pin}_pa\s*=\s*({NUMBER})\b", text)) for pin in ("inp", "inn")}
    for pin, rows in pins.items():
        if sorted(rows) != [f"{k:02d}" for k in range(16)]:
            sys.exit(f"record: the log holds {len(rows)} of the 16 codes at {pin}")
    table = {k: (float(pins["inp"][f"{k:02d}"]), float(pins["inn"][f"{k:02d}"])) for k in range(16)}
    worse = {k: max(abs(a), abs(b)) for k, (a, b) in table.items()}
    body = ["| code | I(inp), pA | I(inn), pA | worse pin, abs, pA |", "|---|---|---|---|"]
    body += [f"| {k} | {a:.2f} | {b:.2f} | {worse[k]:.2f} |" for k, (a, b) in table.items()]
    best = min(worse, key=lambda k: (worse[k], k))
    resolved = 0 < best < 15 and min(worse[best - 1], worse[best + 1]) - worse[best] > resolution
    body += ["", f"Least worse-pin current: code {best} ({worse[best]:.2f} pA). "
             + (f"Both neighbours lie above it by more than {resolution} pA: a resolved minimum." if resolved else
                f"It is not a minimum inside the range with both neighbours above it by more than {resolution} pA "
                "(the trim bench's resolution), so the sweep chooses no code."),
             f"Spread of the worse-pin current over the 16 codes: {min(worse.values()):.2f} to {max(worse.values()):.2f} pA.", ""]
    return body


# --- crossings ---------------------------------------------------------------------------------

CROSSINGS = ROOT / "benches" / "crossings.toml"
CROSS_BLOCKS = ("lshift", "clkdrv", "bias", "ampgen")
CROSS_BENCHES = tuple(f"{b}_blk" for b in CROSS_BLOCKS) + ("swron_blk",)
# The analog part's shortest benches, standing for chop_in, pair, fold and stage2 (no block bench).
CROSS_ANALOG = ("startup", "stability", "noise")
SWITCH_DECK = ROOT / "benches" / "blocks" / "swron_tb.sp"
CHOP_NETLIST = ROOT / "build" / "xschem" / "chop_in.spice"
UNIT_UA = 5.0          # bias: the unit current the blocks are sized for
UNIT_TOL = 0.15        # bias: +-15 % keeps the fold, the second stage and ampgen's string in range
T_BIAS_MAX_US = 10.0   # bias: small, half the bias phase before chop_en (20 us from the clk edge
                       # before en: the synchroniser's two clk periods and N_BIAS = 2)
VAMP_LO_V = 1.56       # ampgen code 0, its bench's bound: dV = 0.93 vamp >= 1.45 V (the slowest switch)
VAMP_HEADROOM_V = 0.3  # ampgen code 15: vamp <= vdda - 0.3 V


def switch_units(text, pattern):
    """The (model, w, l) of each device line whose name matches pattern."""
    return sorted(re.findall(rf"(?mi)^{pattern}\s.*?(sg13_hv_\w+)\s+w=(\S+)\s+l=(\S+)", text))


def check_switch_deck():
    """The switch bench draws chop_in's switch by hand: its units must be those of one switch
    (M1a, M1b, ...) in the netlist that make built, or the record is not written."""
    if not CHOP_NETLIST.exists():
        sys.exit(f"record: no {CHOP_NETLIST.relative_to(ROOT)}: make netlists first")
    drawn = switch_units(SWITCH_DECK.read_text(), r"XM\d")
    built = switch_units(CHOP_NETLIST.read_text(), r"XM1[a-z]")
    if not built or drawn != built:
        sys.exit(f"record: swron_tb.sp draws {drawn}, and chop_in's switch M1 is {built}")


def crossing_budgets(bench, fig, vdda, switch):
    """The budget lines of one run: (what, figure as printed, met). A figure the run did not
    print is 'no figure' and not met; switch holds swron_blk's figures at the same run."""
    def have(*names, where=fig):
        return all(name in where for name in names)

    def one(what, names, test, shown, where=fig):
        ok = have(*names, where=where)
        return (what, shown() if ok else "no figure", ok and test())

    lo, hi = UNIT_UA * (1 - UNIT_TOL), UNIT_UA * (1 + UNIT_TOL)
    both = {**switch, **fig}
    table = {
        "lshift_blk": [
            one("works = 1", ["works"], lambda: fig["works"] == 1, lambda: f"{fig['works']:g}"),
            one("pd_ratio >= 2", ["pd_ratio"], lambda: fig["pd_ratio"] >= 2, lambda: f"{fig['pd_ratio']:.2f}"),
        ],
        "clkdrv_blk": [
            one("gap 50 to 100 ns", ["gap_ns", "gap_max_ns"], lambda: fig["gap_ns"] >= 50 and fig["gap_max_ns"] <= 100,
                lambda: f"{fig['gap_ns']:.1f} to {fig['gap_max_ns']:.1f} ns"),
            one("first_edge_ok = 1", ["first_edge_ok"], lambda: fig["first_edge_ok"] == 1, lambda: f"{fig['first_edge_ok']:g}"),
            one("never_both_on = 1", ["never_both_on"], lambda: fig["never_both_on"] == 1, lambda: f"{fig['never_both_on']:g}"),
        ],
        "bias_blk": [
            one(f"unit currents {lo:.2f} to {hi:.2f} uA (5 uA +-15 %)", ["iunit_p_ua", "iunit_n_ua"],
                lambda: all(lo <= fig[n] <= hi for n in ("iunit_p_ua", "iunit_n_ua")),
                lambda: f"p {fig['iunit_p_ua']:.3f}, n {fig['iunit_n_ua']:.3f} uA "
                        f"({100 * (fig['iunit_p_ua'] / UNIT_UA - 1):+.1f} %, {100 * (fig['iunit_n_ua'] / UNIT_UA - 1):+.1f} %)"),
            one(f"t_bias < {T_BIAS_MAX_US:g} us", ["t_bias_us"], lambda: fig["t_bias_us"] < T_BIAS_MAX_US,
                lambda: f"{fig['t_bias_us']:.2f} us"),
        ],
        "ampgen_blk": [
            one(f"code 0 >= {VAMP_LO_V} V (bench)", ["vamp_c00_v"], lambda: fig["vamp_c00_v"] >= VAMP_LO_V,
                lambda: f"{fig['vamp_c00_v']:.3f} V"),
            one("code 0 >= the switch's least vamp here (R_on <= 3 kOhm)", ["vamp_c00_v", "vamp_min_v"],
                lambda: both["vamp_c00_v"] >= both["vamp_min_v"],
                lambda: f"{both['vamp_c00_v']:.3f} V against {both['vamp_min_v']:.3f} V", where=both),
            one(f"code 15 <= vdda - {VAMP_HEADROOM_V} V", ["vamp_c15_v"], lambda: fig["vamp_c15_v"] <= vdda - VAMP_HEADROOM_V,
                lambda: f"{fig['vamp_c15_v']:.3f} V (limit {vdda - VAMP_HEADROOM_V:.2f} V)"),
            one("the bench's own checks (checks_ok = 1)", ["checks_ok"], lambda: fig["checks_ok"] == 1,
                lambda: f"{fig['checks_ok']:g}"),
        ],
        "startup": [
            one(f"t_bias < {T_BIAS_MAX_US:g} us (no current window at a crossing)", ["t_bias_us", "ifinal_ua"],
                lambda: fig["t_bias_us"] < T_BIAS_MAX_US,
                lambda: f"{fig['t_bias_us']:.2f} us, {fig['ifinal_ua']:.1f} uA"),
        ],
        "stability": [
            one("pm_deg >= 60 (the specification's row)", ["pm_deg"], lambda: fig["pm_deg"] >= 60,
                lambda: f"{fig['pm_deg']:.1f} deg"),
        ],
        "noise": [
            one("vn_nv <= 30 (the specification's row)", ["vn_nv"], lambda: fig["vn_nv"] <= 30,
                lambda: f"{fig['vn_nv']:.2f} nV/rtHz"),
        ],
        "swron_blk": [
            one("least vamp for R_on <= 3 kOhm (no budget of its own)", ["vamp_min_v", "ron_145_kohm"], lambda: True,
                lambda: f"{fig['vamp_min_v']:.3f} V (R_on {fig['ron_145_kohm']:.2f} kOhm at dV = 1.45 V)"),
        ],
    }
    return table[bench]


def crossing_runs(text):
    """The runs that the log's command lines asked for, in order: [(bench, run folder, conditions)].
    A run folder is the corner's name, with _NAME_VALUE for an --at point (signoff's own naming)."""
    config = tomllib.loads(CROSSINGS.read_text())
    corners = {c["name"]: c for c in config["corner"]}
    commands = re.findall(r"(?m)^command: (signoff sim .*)$", text)
    if not commands:
        sys.exit("record: the log holds no line 'command: signoff sim ...'")
    runs = []
    for command in commands:
        words = command.split()
        benches = [w for w in words[3:] if not w.startswith("-") and w in CROSS_BENCHES + CROSS_ANALOG]
        corner = re.search(r"--corner (\S+)", command)
        at = re.search(r"--at (\w+)=(\S+)", command)
        if not benches or not corner or corner[1] not in corners:
            sys.exit(f"record: can't read the benches and the one corner of '{command}'")
        points = [(at[1], value) for value in at[2].split(",")] if at else [None]
        for bench in benches:
            for point in points:
                cond = dict(corners[corner[1]])
                cond.update(cond.pop("params", {}))
                name = corner[1]
                if point:
                    cond[point[0]] = float(point[1])
                    name += f"_{point[0]}_{point[1]}"
                runs.append((bench, name, cond))
    return commands, runs


def crossings_body(text):
    commands, runs = crossing_runs(text)
    check_switch_deck()
    figures, errors = {}, {}
    for bench, run, rest in re.findall(r"(?m)^(\w+)/(\S+): (.*)$", text):
        figure = re.fullmatch(rf"(\w+) = ({NUMBER})", rest.strip())
        if figure:
            figures.setdefault((bench, run), {})[figure[1]] = float(figure[2])
        elif rest.startswith("Error"):
            errors[(bench, run)] = rest.strip()
    for bench, run, _ in runs:
        if (bench, run) not in figures and (bench, run) not in errors:
            sys.exit(f"record: the log holds no line of {bench} at {run}")
    used = ([f"blocks/{b}" for b in CROSS_BLOCKS + ("chop_in", "pair", "fold", "stage2")]
            + [f"benches/blocks/{b[:-4]}_tb.sp" for b in CROSS_BENCHES] + [f"benches/{b}.sp" for b in CROSS_ANALOG])
    git = [subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True) for args in
           (["rev-parse", "--short", "HEAD"], ["status", "--porcelain", "--", *used])]
    if any(g.returncode for g in git):
        sys.exit("record: git could not name the commit and the local changes of the blocks and benches")
    changed = [line[3:] for line in git[1].stdout.splitlines()]
    body = [f"Sources: commit {git[0].stdout.strip()}, "
            + (f"with local changes (or new files) in {', '.join(changed)}." if changed else
               "with no local change in the blocks' schematics or their benches."), "",
            "Commands (benches/crossings.toml: the locked corners' models taken apart; not run by CI):", ""]
    body += [f"    {c}" for c in commands]
    body += ["", "Budgets: lshift works = 1 and pull-down over load pd_ratio >= 2; clkdrv's break-before-make gap",
             "50 to 100 ns, first_edge_ok = 1, never_both_on = 1; bias unit currents within +-15 % of 5 uA and",
             f"t_bias < {T_BIAS_MAX_US:g} us; ampgen code 0 >= {VAMP_LO_V} V (its bench's bound: the switches' gate swing",
             "0.93 vamp >= 1.45 V, set for the slowest switch) and >= the least vamp that keeps one input switch's",
             f"R_on <= 3 kOhm at the same crossing (swron_blk), code 15 <= vdda - {VAMP_HEADROOM_V} V, and the bench's own",
             "checks. clkdrv's bench feeds an ideal 2.1 V vamp; ampgen's takes vbp from the bias block at the",
             "same crossing."]
    body += ["", "| run | process | vdda, V | vddd, V | temp, C | res, cap |", "|---|---|---|---|---|---|"]
    seen = []
    for _, run, cond in runs:
        if run not in seen:
            seen.append(run)
            body.append(f"| {run} | {cond['process']} | {cond['vdd']:g} | {cond['vddd']:g} | {cond['temp']:g} | "
                        f"{cond['res']}, {cond['cap']} |")
    misses = []
    for bench in CROSS_BENCHES + CROSS_ANALOG:
        mine = [(run, cond) for b, run, cond in runs if b == bench]
        if not mine:
            continue
        budgets = [what for what, _, _ in crossing_budgets(bench, {}, mine[0][1]["vdd"], {})]
        body += ["", f"{bench}:", "", "| run | " + " | ".join(budgets) + " |", "|---" * (len(budgets) + 1) + "|"]
        for run, cond in mine:
            # the switch has no supply: a run at an --at vdd point takes the switch at its corner
            switch = figures.get(("swron_blk", run)) or figures.get(("swron_blk", cond["name"]), {})
            lines = crossing_budgets(bench, figures.get((bench, run), {}), cond["vdd"], switch)
            body.append(f"| {run} | " + " | ".join(f"{shown}" + ("" if met else " **MISS**") for _, shown, met in lines) + " |")
            misses += [f"- {bench} at {run}: {what}: {shown}" for what, shown, met in lines if not met]
            if (bench, run) in errors:
                misses.append(f"- {bench} at {run}, the bench's own message: {errors[(bench, run)]}")
    body += ["", "Misses:" if misses else "No miss: every run met every budget above.", ""] + misses + [""]
    return body


# --- r1-check, trim-ends ---------------------------------------------------------------------

FOLD_NETLIST = ROOT / "build" / "xschem" / "fold.spice"
SHIFT_MAX_UV = 1.0     # R1: the offset shift from 1 mV on one gate of the fold
DIP_MAX_MV = 50.0      # R1: a folding node's drop after a chopping edge
HELD_NEAR_PA = 1.0     # R2: the held code within about this of the best of codes 0, c, 15
R1_CASES = {"xm3": "XM3, NMOS cascode: gate at vbnc + 1 mV",
            "xm1": "XM1, NMOS sink: gate at vbn + 1 mV",
            "xm9": "XM9, PMOS mirror: gate at x + 1 mV"}


def sources_line(used):
    """The commit and the local changes (or new files) among the paths used."""
    git = [subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True) for args in
           (["rev-parse", "--short", "HEAD"], ["status", "--porcelain", "--", *used])]
    if any(g.returncode for g in git):
        sys.exit("record: git could not name the commit and the local changes of the sources used")
    changed = [line[3:] for line in git[1].stdout.splitlines()]
    return (f"Sources: commit {git[0].stdout.strip()}, "
            + (f"with local changes (or new files) in {', '.join(changed)}." if changed else
               "with no local change in the sources used."))


def fold_chopper_sides():
    """Where CH2 and CH3 sit in the fold that make built: (cascodes, CH2, mirror devices, CH3) as
    lists of device names, checked from the netlist: CH2's switches (gates p1_b, p2_b) join the NMOS
    cascodes' drains (gate vbnc) to o1 and x, and CH3's join the PMOS cascodes' drains (gate vbpc) to
    o1 and x. Exits when the netlist is otherwise."""
    if not FOLD_NETLIST.exists():
        sys.exit(f"record: no {FOLD_NETLIST.relative_to(ROOT)}: make netlists first")
    dev = {w[0]: w[1:5] for w in (line.split() for line in FOLD_NETLIST.read_text().splitlines())
           if w and w[0].upper().startswith("XM")}
    ncas = [n for n, (d, g, s, b) in dev.items() if g == "vbnc"]
    pcas = [n for n, (d, g, s, b) in dev.items() if g == "vbpc"]
    mirror = [n for n, (d, g, s, b) in dev.items() if g == "x"]
    switches = [n for n, (d, g, s, b) in dev.items() if g in ("p1_b", "p2_b")]
    ndrains = {dev[n][0] for n in ncas}
    pdrains = {dev[n][0] for n in pcas}
    ch2 = [n for n in switches if {dev[n][0], dev[n][2]} & ndrains]
    ch3 = [n for n in switches if {dev[n][0], dev[n][2]} & pdrains]
    ok = (len(ncas) == 2 and len(pcas) == 2 and len(mirror) == 2 and len(ch2) == 4 and len(ch3) == 4
          and all(len({dev[n][0], dev[n][2]} & {"o1", "x"}) == 1 for n in ch2 + ch3))
    if not ok:
        sys.exit("record: the fold is not CH2 at the NMOS cascodes' drains and CH3 at the PMOS cascodes' "
                 f"drains (cascodes {ncas}, {pcas}; mirror {mirror}; switches {switches})")
    sinks = [n for n, (d, g, s, b) in dev.items() if g == "vbn"]
    return sinks, ncas, ch2, mirror, pcas, ch3


def prefixed_runs(text, benches):
    """{(bench, corner): {figure: value}} and {(bench, corner): [other lines]} from the lines that the
    make target added, prefixed by BENCH/CORNER."""
    figures, other = {}, {}
    for bench, corner, rest in re.findall(rf"(?m)^({'|'.join(benches)})/(\w+): (.*)$", text):
        figure = re.fullmatch(rf"\s*(\w+) = ({NUMBER})\s*", rest)
        if figure:
            figures.setdefault((bench, corner), {})[figure[1]] = float(figure[2])
        elif re.search(r"no figure|failed|Error", rest):
            other.setdefault((bench, corner), []).append(rest.strip())
    return figures, other


def asked_runs(text, benches):
    """[(bench, corner)] that the log's command lines asked for, in order."""
    runs = []
    for command in re.findall(r"(?m)^command: (signoff sim .*)$", text):
        corner = re.search(r"--corner (\S+)", command)
        for bench in [w for w in command.split()[3:] if w in benches]:
            runs += [(bench, c) for c in (corner[1].split(",") if corner else [])]
    if not runs:
        sys.exit(f"record: the log holds no line 'command: signoff sim ... {'|'.join(benches)} --corner ...'")
    return runs


def r1_body(text):
    sinks, ncas, ch2, mirror, pcas, ch3 = fold_chopper_sides()
    runs = asked_runs(text, ("r1_fold", "r1_dip"))
    figures, other = prefixed_runs(text, ("r1_fold", "r1_dip"))
    used = ["blocks", "netlist", "rtl", "benches/offset.sp", "benches/rig.spice", "benches/gainnet.spice",
            "benches/r1_fold.py", "benches/deck.py", "benches/gwmeas.py"]
    body = [sources_line(used), "",
            "Commands (the offset bench's circuit, nominal devices, one ngspice thread a run; not run by CI):", ""]
    body += [f"    {c}" for c in re.findall(r"(?m)^command: (signoff sim .*)$", text)]
    body += ["", "Run: " + "; ".join(f"{b} at {c}" for b, c in runs) + ". Not run: the gate shift at slow and fast, the",
             "other side's devices (XM2, XM4, XM10), the PMOS cascodes, the switches, and any mismatch sample.", "",
             "Where the choppers sit (read from the fold's netlist): CH2 (" + ", ".join(ch2) + ") switches the NMOS",
             "cascodes' drains n1, n2 between o1 and x, and CH3 (" + ", ".join(ch3) + ") the PMOS cascodes' drains",
             f"m1, m2 between the same two nodes. The sinks ({', '.join(sinks)}) and the NMOS cascodes ({', '.join(ncas)}) lie",
             f"between the pair and CH2, the mirror ({', '.join(mirror)}) and its cascodes ({', '.join(pcas)}) behind CH3:",
             "every one of them is chopped, none sits outside the choppers. A gate error of any of them reaches o1",
             "as a square wave at the chopping rate, and as DC only through what the edges leave behind, which the",
             "shift below measures. The four runs differ only by the value of one source (0 V in the nominal run).", ""]
    misses = []
    fold = figures.get(("r1_fold", "tt"), {})
    if ("r1_fold", "tt") in runs:
        body += [f"Input-referred offset (out - V_cm) / 100 over the offset bench's whole chopping periods, typical;",
                 f"pass: |shift| <= {SHIFT_MAX_UV:g} uV against the run with no gate moved"
                 + (f" ({fold['vos_nominal_uv']:.3f} uV)." if "vos_nominal_uv" in fold else " (no figure)."), "",
                 "| 1 mV on | offset, uV | shift, uV | verdict |", "|---|---|---|---|"]
        for case, what in R1_CASES.items():
            vos, shift = fold.get(f"vos_{case}_uv"), fold.get(f"shift_{case}_uv")
            met = shift is not None and abs(shift) <= SHIFT_MAX_UV
            body.append(f"| {what} | " + (f"{vos:.3f}" if vos is not None else "no figure") + " | "
                        + (f"{shift:+.3f}" if shift is not None else "no figure") + f" | {'pass' if met else 'FAIL'} |")
            if not met:
                misses.append(f"- shift with {what}: " + (f"{shift:+.3f} uV" if shift is not None else "no figure"))
        body.append("")
    body += ["Folding-node dip: for each ck edge in the window, d1's and d2's value 100 ns before the edge less",
             f"their least value within 500 ns after it; pass: <= {DIP_MAX_MV:g} mV. At: where the largest dip's least value",
             "lies after its ck edge. CH2, input chopper: the longest time from a ck edge to the later of CH2's gate",
             "edges (p1_b, p2_b), and to the later of the input chopper's clock edges (ca, cb: its break-before-make",
             "\"make\" edge). Before the input chopper's edge: the largest dip before that later edge; CH2's edge",
             "falls in it, so it bounds CH2's own share of the dip.", "",
             "| run | d1 dip, mV (at, ns) | d2 dip, mV (at, ns) | before the input chopper's edge, d1 / d2, mV "
             "| CH2, ns | input chopper, ns | verdict |", "|---|---|---|---|---|---|---|"]
    keys = ("dip_d1_mv", "dip_d2_mv", "dip_d1_at_ns", "dip_d2_at_ns", "ch2_delay_ns", "chin_delay_ns")
    for bench, corner in runs:
        fig = figures.get((bench, corner), {})
        have = all(k in fig for k in keys)
        met = have and max(fig["dip_d1_mv"], fig["dip_d2_mv"]) <= DIP_MAX_MV
        early = " / ".join(f"{fig[k]:.2f}" if k in fig else "no figure" for k in ("dip_early_d1_mv", "dip_early_d2_mv"))
        row = (f"{fig['dip_d1_mv']:.2f} ({fig['dip_d1_at_ns']:.0f}) | {fig['dip_d2_mv']:.2f} ({fig['dip_d2_at_ns']:.0f}) | "
               f"{early} | {fig['ch2_delay_ns']:.1f} | {fig['chin_delay_ns']:.1f}" if have else
               "no figure | no figure | no figure | no figure | no figure")
        body.append(f"| {bench} at {corner} | {row} | {'pass' if met else 'FAIL'} |")
        if not met:
            misses.append(f"- dip at {corner} ({bench}): " + (f"d1 {fig['dip_d1_mv']:.2f} mV, d2 {fig['dip_d2_mv']:.2f} mV"
                                                              if have else "no figure"))
    offsets = [f"{c} {figures[(bn, c)]['vos_nominal_uv']:.3f}" for bn, c in runs if "vos_nominal_uv" in figures.get((bn, c), {})]
    if offsets:
        body += ["", "Offset of the nominal run (no gate moved, nominal devices), uV: " + ", ".join(offsets) + "."]
    # margins as a fraction of each bound, so that uV and mV compare
    margins = [(1 - max(f["dip_d1_mv"], f["dip_d2_mv"]) / DIP_MAX_MV, f"the dip at {c}, "
                f"{max(f['dip_d1_mv'], f['dip_d2_mv']):.2f} mV against {DIP_MAX_MV:g} mV")
               for (bn, c), f in figures.items() if "dip_d1_mv" in f and "dip_d2_mv" in f]
    margins += [(1 - abs(fold[f"shift_{k}_uv"]) / SHIFT_MAX_UV, f"the shift with 1 mV on {k.upper()}, "
                 f"{fold[f'shift_{k}_uv']:+.3f} uV against +-{SHIFT_MAX_UV:g} uV") for k in R1_CASES if f"shift_{k}_uv" in fold]
    if margins:
        least = min(margins)
        body += ["", f"Closest to its bound: {least[1]} ({100 * least[0]:.1f} % of the bound to spare)."]
    body += ["", "Each edge (ck +1 rising, -1 falling), dips in mV as d1 / d2:", ""]
    edges = sorted({k[len("ck_"):-len("_dir")] for fig in figures.values() for k in fig if re.fullmatch(r"ck_t\d+_dir", k)})
    if edges:
        body += ["| run | " + " | ".join(f"{e[1:]} us" for e in edges) + " |", "|---" * (len(edges) + 1) + "|"]
        for bench, corner in runs:
            fig = figures.get((bench, corner), {})
            cells = [f"{fig[f'ck_{e}_dir']:+.0f}: {fig[f'dip_d1_{e}_mv']:.1f} / {fig[f'dip_d2_{e}_mv']:.1f}"
                     if all(k in fig for k in (f"ck_{e}_dir", f"dip_d1_{e}_mv", f"dip_d2_{e}_mv")) else "no figure"
                     for e in edges]
            body.append(f"| {bench} at {corner} | " + " | ".join(cells) + " |")
    for (bench, corner), lines in other.items():
        misses += [f"- {bench} at {corner}, the bench's own message: {line}" for line in lines]
    body += ["", "Misses:" if misses else "No miss: every figure above met its bound.", ""] + misses + [""]
    return body


def trim_ends_body(text):
    runs = asked_runs(text, ("trim_ends",))
    figures, other = prefixed_runs(text, ("trim_ends",))
    used = ["blocks", "netlist", "rtl", "benches/iin.py", "benches/iin_run.sp", "benches/rig.spice",
            "benches/gainnet.spice", "benches/trim_code.spice", "benches/deck.py", "benches/gwmeas.py"]
    body = [sources_line(used), "",
            "Commands (one corner at a time, its three codes in three ngspice runs at once, one thread each;", "not run by CI):", ""]
    body += [f"    {c}" for c in re.findall(r"(?m)^command: (signoff sim .*)$", text)]
    body += ["", "Run: at " + " and at ".join(c for _, c in runs) + ", codes 0, the held code (the committed trim code) and 15,",
             "V_cm = 1.0 V, with the iin bench's electrode (1 MOhm || 5 pF, 5 pF to ground) and charge meters.",
             "Not run: the other codes at these corners, other common modes, the typical corner (its 16-code sweep",
             "is the record \"Input current against the trim code\"), and mismatch samples.", ""]
    verdicts = []
    for bench, corner in runs:
        fig = figures.get((bench, corner), {})
        held = fig.get("held_code")
        codes = sorted({int(m) for k in fig for m in re.findall(r"^i_code_(\d\d)_inp_pa$", k)
                        if f"i_code_{m}_inn_pa" in fig})
        if held is None or int(held) not in codes or not codes:
            body += [f"{corner}: no figure" + (": " + "; ".join(other.get((bench, corner), [])) if (bench, corner) in other else "."), ""]
            verdicts.append(f"- {corner}: no figure, so no verdict.")
            continue
        held = int(held)
        worse = {k: max(abs(fig[f"i_code_{k:02d}_inp_pa"]), abs(fig[f"i_code_{k:02d}_inn_pa"])) for k in codes}
        body += [f"{corner}:", "", "| code | I(inp), pA | I(inn), pA | worse pin, abs, pA |", "|---|---|---|---|"]
        body += [f"| {k}{' (held)' if k == held else ''} | {fig[f'i_code_{k:02d}_inp_pa']:.2f} | "
                 f"{fig[f'i_code_{k:02d}_inn_pa']:.2f} | {worse[k]:.2f} |" for k in codes]
        best = min(worse, key=lambda k: (worse[k], k))
        excess = worse[held] - worse[best]
        near = round(excess, 2) <= HELD_NEAR_PA   # as the table shows it
        body.append("")
        verdicts.append(f"- {corner}: " + (f"the held code {held} is the best of the three ({worse[held]:.2f} pA)." if best == held else
                        f"code {best} is better than the held code {held} by {excess:.2f} pA ({worse[best]:.2f} against "
                        f"{worse[held]:.2f} pA, worse pin): " + (f"within about {HELD_NEAR_PA:g} pA." if near else
                                                                 f"MORE than about {HELD_NEAR_PA:g} pA.")))
    body += ["Held code against the best of the three (worse pin's abs current):", ""] + verdicts + [""]
    return body


# What each bench resolves (design review R29): a shorter transient must move no figure by more.
IIN_RESOLUTION_PA = 0.03     # make iin-tolerance: the pins move by at most 0.03 pA (doc/iin_tolerance.md)
# the offset bench's: each sample's own rerun with its tolerances halved (offset_window prints it)


def window_body(text, bench, unit, resolution, used, what, chosen):
    """The largest move of each window from the reference window over the runs that the log's
    prefixed lines give (move_NAME_UNIT), with each run's figures; a run with no figure is said."""
    runs = sorted({r for r in re.findall(rf"(?m)^{bench}/(\w+): ", text)})
    figures, other = prefixed_runs(text, (bench,))
    if not runs:
        sys.exit(f"record: the log holds no line prefixed {bench}/RUN")
    body = [sources_line(used), "", "Commands (not run by CI):", ""]
    body += [f"    {c}" for c in re.findall(r"(?m)^command: (signoff sim .*)$", text)]
    body += ["", what, ""]
    shown = {"pa": "pA", "uv": "uV"}[unit]
    names = sorted({m for fig in figures.values() for m in re.findall(rf"(?<!tol_)move_(\w+)_{unit}", " ".join(fig))})
    if resolution is None:
        tol = [v for fig in figures.values() for k, v in fig.items() if k.startswith("tol_move_")]
        if not tol:
            sys.exit(f"record: the log holds no tol_move_ figure of {bench}")
        resolution = max(tol)
        body += [f"The bench's resolution: its largest move over the runs when the same sample runs with its "
                 f"tolerances halved, {resolution:.4f} {shown} (tol_move_ in the log).", ""]
    body += ["| run | " + " | ".join(f"move {n}, {shown}" for n in names) + " |", "|---" * (len(names) + 1) + "|"]
    worst = {}
    for run in runs:
        fig = figures.get((bench, run), {})
        if not fig:
            body.append(f"| {run} | no figure: {'; '.join(other.get((bench, run), ['no lines']))} |")
            continue
        body.append(f"| {run} | " + " | ".join(f"{fig.get(f'move_{n}_{unit}', float('nan')):.4f}" for n in names) + " |")
        for n in names:
            worst[n] = max(worst.get(n, 0.0), fig.get(f"move_{n}_{unit}", math.inf))
    body += ["", f"Largest move over the runs, against the bench's resolution of {resolution:g} {shown}:", ""]
    for n in names:
        ok = worst[n] <= resolution and all(figures.get((bench, r)) for r in runs)
        body.append(f"- window {n}: {worst[n]:.4f} {shown}, " + ("within it." if ok else "NOT within it.")
                    + (" The bench reads this window." if n == chosen else ""))
    moved = [n for n in names if worst[n] > 0 and n != chosen and worst[n] <= resolution]
    if not moved and worst.get(chosen, 1) == 0:
        body += ["", "No other window is within the resolution on every run, so the bench keeps its window and its "
                 "transient (design review R29: a cut only where a record shows the figure settled)."]
    return body + [""]


def bench_constants(module, *names):
    """Constants of a bench's script in benches/ (the timelines that a record names)."""
    sys.path.insert(0, str(ROOT / "benches"))
    found = __import__(module)
    return [getattr(found, name) for name in names]


def run_table(text, benches):
    """[(bench, run)] in the order of the log's command lines, and {(bench, run): figures}, {(bench,
    run): other lines}; exits when a run that a command asked for printed nothing."""
    runs = asked_runs(text, benches)
    figures, other = prefixed_runs(text, benches)
    for run in runs:
        if run not in figures and run not in other:
            sys.exit(f"record: the log holds no line of {run[0]} at {run[1]}")
    return runs, figures, other


def moves_verdict(runs, figures, name, unit):
    """The largest move_NAME and tol_move_NAME over the runs, and whether every run has both."""
    have = all(f"move_{name}" in figures.get(r, {}) and f"tol_move_{name}" in figures.get(r, {}) for r in runs)
    move = max((figures[r][f"move_{name}"] for r in runs if f"move_{name}" in figures.get(r, {})), default=math.inf)
    tol = max((figures[r][f"tol_move_{name}"] for r in runs if f"tol_move_{name}" in figures.get(r, {})), default=math.inf)
    ok = have and move <= tol
    return [f"- {name}: largest move {move:.5f} {unit} against the largest move with the tolerances halved, "
            f"{tol:.5f} {unit}: " + ("within it." if ok else "NOT within it.")], ok


def closed_window_body(text):
    runs, figures, other = run_table(text, ("closed_window",))
    step, stop, new = bench_constants("post_closed", "T_STEP", "T_STOP", "CANDIDATE")
    used = ["blocks", "netlist", "rtl", "layout", "benches/closed.sp", "benches/post_closed.py", "benches/rig.spice",
            "benches/gainnet.spice", "benches/trim_code.spice", "benches/deck.py", "benches/gwmeas.py"]
    body = [sources_line(used), "", "Commands (not run by CI):", ""]
    body += [f"    {c}" for c in re.findall(r"(?m)^command: (signoff sim .*)$", text)]
    body += ["", f"Each corner, three ngspice runs of benches/closed.sp at once: old, the deck as it stands (the EMF's "
             f"step at {step * 1e6:g} us, the run to {stop * 1e6:g} us); half, the same with its tolerances halved; "
             f"new, a shorter timeline (step at {new[0] * 1e6:g} us, run to {new[1] * 1e6:g} us). Each "
             "level is read over the four whole chopping periods that end at the step and at the run's end "
             "(benches/post_closed.py). A move is new against old; the resolution is the largest move that halving "
             "the tolerances makes (tol_move, half against old). Not run: mismatch samples.", "",
             "| run | gain error old, % | new, % | move, % | halved, % | tol move, % | supply old, uA | new, uA | move, uA | tol move, uA |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for run in runs:
        fig = figures.get(run, {})
        keys = [f"{n}_{r}" for n in ("gain_err_pct", "idd_ua") for r in ("old", "new", "half")]
        if not all(k in fig for k in keys + ["move_gain_err_pct", "tol_move_gain_err_pct", "move_idd_ua", "tol_move_idd_ua"]):
            body.append(f"| {run[1]} | no figure: {'; '.join(other.get(run, ['no lines']))} |")
            continue
        body.append(f"| {run[1]} | {fig['gain_err_pct_old']:.5f} | {fig['gain_err_pct_new']:.5f} | {fig['move_gain_err_pct']:.5f} | "
                    f"{fig['gain_err_pct_half']:.5f} | {fig['tol_move_gain_err_pct']:.5f} | {fig['idd_ua_old']:.4f} | "
                    f"{fig['idd_ua_new']:.4f} | {fig['move_idd_ua']:.5f} | {fig['tol_move_idd_ua']:.5f} |")
    gain, gain_ok = moves_verdict(runs, figures, "gain_err_pct", "%")
    idd, idd_ok = moves_verdict(runs, figures, "idd_ua", "uA")
    body += ["", "Over the runs:", ""] + gain + idd
    body += ["", "The shorter timeline holds: every figure moved by less than halving the tolerances moves it." if gain_ok and idd_ok else
             "The shorter timeline does not hold on this record (a figure moved by more than halving the tolerances "
             "moves it), so the bench keeps its timeline (design review R29: a cut only where a record shows the figure "
             "unmoved)."]
    return body + [""]


def wakeup_window_body(text):
    runs, figures, other = run_table(text, ("wakeup_window", "wakeup_early_window"))
    stop, old = bench_constants("post_wakeup", "T_STOP", "OLD_STOP")
    used = ["blocks", "netlist", "rtl", "layout", "benches/wakeup.sp", "benches/wakeup_early.sp", "benches/wakeup_run.spice",
            "benches/post_wakeup.py", "benches/rig.spice", "benches/gainnet.spice", "benches/trim_code.spice",
            "benches/deck.py", "benches/gwmeas.py"]
    body = [sources_line(used), "", "Commands (not run by CI):", ""]
    body += [f"    {c}" for c in re.findall(r"(?m)^command: (signoff sim .*)$", text)]
    body += ["", f"Each run, three ngspice runs at once of its deck (wakeup_window: benches/wakeup.sp, en at 120.2 us; "
             f"wakeup_early_window: benches/wakeup_early.sp, en at 119.8 us): new, the deck as it stands (run to "
             f"{stop * 1e6:g} us: the final is the average of its last two chopping periods); half, the same with its "
             f"tolerances halved; old, run to {old * 1e6:g} us, its stop before the cut (benches/post_wakeup.py). "
             "t_wake is the end of the first whole chopping period after the last period outside +-0.1 % of the final, "
             "so it moves by whole periods only; the band margin is how near any period average after en comes to "
             "the band's edge in the new run: a final that moves by less than it leaves every period on its side of the "
             "edge, and the periods before the new stop are the same run. Not run: mismatch samples.", "",
             "| run | t_wake old, us | new, us | halved, us | final old, V | new, V | final move, uV | tol move, uV | "
             "band margin, uV | ready after settling, new, us | first-edge charge old / new, pC |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    verdicts = []
    for run in runs:
        fig = figures.get(run, {})
        keys = [f"{n}_{r}" for n in ("t_wake_us", "out_final_v") for r in ("old", "new", "half")]
        keys += ["band_margin_uv_new", "ready_after_us_new", "q_first_pc_old", "q_first_pc_new", "move_out_final_uv",
                 "tol_move_out_final_uv", "move_t_wake_us"]
        if not all(k in fig for k in keys):
            body.append(f"| {run[0]}/{run[1]} | no figure: {'; '.join(other.get(run, ['no lines']))} |")
            verdicts.append(f"- {run[0]} at {run[1]}: no figure, so no verdict.")
            continue
        body.append(f"| {run[0]}/{run[1]} | {fig['t_wake_us_old']:.3f} | {fig['t_wake_us_new']:.3f} | {fig['t_wake_us_half']:.3f} | "
                    f"{fig['out_final_v_old']:.6f} | {fig['out_final_v_new']:.6f} | {fig['move_out_final_uv']:.2f} | "
                    f"{fig['tol_move_out_final_uv']:.2f} | {fig['band_margin_uv_new']:.1f} | {fig['ready_after_us_new']:.3f} | "
                    f"{fig['q_first_pc_old']:.4f} / {fig['q_first_pc_new']:.4f} |")
        ok = (fig["move_t_wake_us"] == 0 and fig["move_out_final_uv"] < fig["band_margin_uv_new"]
              and fig["move_out_final_uv"] <= fig["tol_move_out_final_uv"])
        verdicts.append(f"- {run[0]} at {run[1]}: t_wake " + ("unmoved" if fig["move_t_wake_us"] == 0 else
                        f"moved by {fig['move_t_wake_us']:.3f} us") + f", the final by {fig['move_out_final_uv']:.2f} uV "
                        f"against a band margin of {fig['band_margin_uv_new']:.1f} uV and {fig['tol_move_out_final_uv']:.2f} uV "
                        "with the tolerances halved: " + ("the cut holds." if ok else "the cut does NOT hold."))
    cuts = sorted({int(m) for fig in figures.values() for k in fig for m in re.findall(r"^t_wake_us_cut(\d+)$", k)})
    if cuts:
        body += ["", "The old run's data cut at other stops (what the deck computes when it stops there), against the old "
                 "run: t_wake, us / the final's move, uV (the tolerance move of the new run beside):", "",
                 "| run | " + " | ".join(f"stop {c} us" for c in cuts) + " | tol move, uV |", "|---" * (len(cuts) + 2) + "|"]
        for run in runs:
            fig = figures.get(run, {})
            cells = [f"{fig[f't_wake_us_cut{c}']:.3f} / {fig[f'move_out_final_uv_cut{c}']:.2f}"
                     if f"t_wake_us_cut{c}" in fig and f"move_out_final_uv_cut{c}" in fig else "no figure" for c in cuts]
            body.append(f"| {run[0]}/{run[1]} | " + " | ".join(cells) + f" | {fig.get('tol_move_out_final_uv', math.nan):.2f} |")
    body += ["", "Verdicts:", ""] + verdicts
    return body + [""]


LG_GAINS = (1, 2, 5, 10, 20, 100)
LG_PM = 60.0                  # the specification's stability row, deg
LG_OP = {0: "the stability bench's solver", 1: "source stepping alone", 2: ".nodeset from gain"}


def least_gain(figures, runs, tag):
    """The least gain from which up every gain has a figure and PM >= LG_PM at every corner run, or None."""
    def ok(g):
        return all(figures.get(run, {}).get(f"g{g}_{tag}pm_deg", -math.inf) >= LG_PM for run in runs)
    return next((g for g in LG_GAINS if all(ok(h) for h in LG_GAINS if h >= g)), None)


def least_gain_body(text):
    bench = "stability_gain"
    runs = asked_runs(text, (bench,))
    figures, other = prefixed_runs(text, (bench,))
    ops = {(c, int(g)): why for c, g, why in re.findall(rf"(?m)^{bench}/(\w+): g(\d+)_op: (.*)$", text)}
    used = ["blocks", "netlist", "layout", "benches/stability_gain.sp", "benches/stability_gain.py",
            "benches/gainnet.spice", "benches/gainnet_g.spice", "benches/rig_static.spice",
            "benches/trim_code.spice", "benches/deck.py"]
    body = [sources_line(used), "", "Command (the three corners at once, each running its gains one after the other; "
            "not run by CI):", ""]
    body += [f"    {c}" for c in re.findall(r"(?m)^command: (signoff sim .*)$", text)]
    body += ["", "Circuit: the stability bench's (static phase A forced on ga, 10 pF on out, trim code 8, V_cm 1.0 V) "
             "with the gain network of identical rhigh units: Rf/Rg = 1/1, 4/1, 9/1, 19/1 and 99/1 units at gains 2, 5, "
             "10, 20 and 100 (gain 100 is the stability bench's own network), and at gain 1 out wired to inn with no "
             "Rg, as a follower is used (a unit in Rf would add its pole with inn's capacitance, which a follower in use "
             "does not have).", "",
             "Two loop gains at the same break, from the same .op:", "",
             "- broken at out as the stability bench breaks it: a 1 MH inductor carries out's DC to the network's top "
             "and a 1 F capacitor injects there, so out carries its 10 pF and no network: L = -v(out)/v(net). "
             "PM is 180 + phase(L) where |L| = 1; the gain margin is -|L| in dB where the phase first reaches -180 deg "
             "(negative: |L| > 1 there), read between the sweep's points (20 a decade, 10 Hz to 1 GHz).",
             "- by double injection (Middlebrook): a voltage and a current injected in turn at the same point, "
             "T = (Tv Ti - 1)/(Tv + Ti + 2), so the network (and at gain 1, inn's input) loads out as in use. The two "
             "agree where the network is light (gain 100); at low gains the break above leaves out unloaded and "
             "reads a higher loop gain and a lower PM.", "",
             "The .op: first as the stability bench solves it (gmin stepping from the start, reltol 1e-6, vntol 1 nV, "
             "no .nodeset), checked by its equations (the network's equation at inn within 20 uV, at gain 1 the wire's "
             "current as 20 uV on the gain-100 network's inn node; the forcing resistors' ends within 1 mV; out within "
             "0.1 V of V_cm) and by the break's own DC equation (out = net within 20 uV). Where it fails: source "
             "stepping alone, then Newton from a .nodeset of every node of the nearest gain solved at the same "
             "corner, each checked by the same equations. A point that none solves has no figure.", ""]
    body += [f"PM, deg, at each gain and corner (broken at out / double injection; a point with no figure is said):", "",
             "| gain | " + " | ".join(c for _, c in runs) + " |", "|---" * (len(runs) + 1) + "|"]
    for g in LG_GAINS:
        cells = []
        for run in runs:
            fig = figures.get(run, {})
            pm, di = fig.get(f"g{g}_pm_deg"), fig.get(f"g{g}_di_pm_deg")
            cells.append("no figure" if pm is None or di is None else f"{pm:.1f} / {di:.1f}")
        body.append(f"| {g} | " + " | ".join(cells) + " |")
    body += ["", "Each point: crossover, PM and gain margin (at the frequency where the phase reaches -180 deg), broken "
             "at out and by double injection, and how the .op was found:", "",
             "| gain | corner | crossover, kHz | PM, deg | gain margin, dB (at kHz) | crossover DI, kHz | PM DI, deg | "
             "gain margin DI, dB (at kHz) | .op |", "|---|---|---|---|---|---|---|---|---|"]

    def margin(fig, g, tag):
        gm, f = fig.get(f"g{g}_{tag}gm_db"), fig.get(f"g{g}_{tag}f180_khz")
        return "none up to 1 GHz" if gm is None else f"{gm:.1f} ({f:.0f})"
    for g in LG_GAINS:
        for run in runs:
            fig, corner = figures.get(run, {}), run[1]
            help_ = fig.get(f"g{g}_op_help")
            if help_ is None or f"g{g}_pm_deg" not in fig:
                body.append(f"| {g} | {corner} | no figure | | | | | | {ops.get((corner, g), 'no line on the .op')} |")
                continue
            near = re.search(r"from gain (\d+), then \w+: solved", ops.get((corner, g), ""))
            near = f" {near[1]}" if near and int(help_) == 2 else ""
            body.append(f"| {g} | {corner} | {fig[f'g{g}_crossover_khz']:.1f} | {fig[f'g{g}_pm_deg']:.1f} | "
                        f"{margin(fig, g, '')} | {fig[f'g{g}_di_crossover_khz']:.1f} | {fig[f'g{g}_di_pm_deg']:.1f} | "
                        f"{margin(fig, g, 'di_')} | {LG_OP[int(help_)]}{near} |")
    broken, di = least_gain(figures, runs, ""), least_gain(figures, runs, "di_")
    shown = lambda g: f"gain {g}" if g else "none of the gains run"
    body += ["", f"**Least gain with PM >= {LG_PM:g} deg at every corner, of the gains {', '.join(map(str, LG_GAINS))}: "
             f"{shown(broken)} (the stability bench's break; {shown(di)} by double injection).**", ""]
    body += ["How each .op was found (the stability bench's solver first; what it returned where the checks refused it):", ""]
    for g in LG_GAINS:
        for run in runs:
            body.append(f"- gain {g}, {run[1]}: {ops.get((run[1], g), 'no line on the .op')}")
    missing = [f"gain {g} at {run[1]}" for g in LG_GAINS for run in runs if f"g{g}_pm_deg" not in figures.get(run, {})]
    body += ["", ("No .op solved, so no figure, at: " + ", ".join(missing) + ".") if missing else
             "Every point's .op passed the checks."]
    for run in runs:
        for line in other.get(run, []):
            body.append(f"- {run[1]}: {line}")
    return body + [""]

WR_GROUPS = {"range": "the three corners, V_cm 0.5 and 1.6 V, output settling to 0.3 and 2.7 V",
             "early": "the three corners, V_cm 0.5 V, output 0.3 V, en just before a clk edge (wakeup_low_early)",
             "crossings": "the corner crossings of benches/crossings.toml, V_cm 0.5 V, output 0.3 V",
             "mismatch": "mismatch samples at typical (signoff's seeds), V_cm 0.5 V, output 0.3 V"}


def wakeup_range_body(text):
    """One row a run of the wake-up bench wakeup_low: its figures, and a miss where t_wake is over the
    limit, or the bench gave none (its own message, for instance ready before the output settled)."""
    used = ["blocks", "netlist", "rtl", "layout", "benches/wakeup_low.sp", "benches/wakeup_low_early.sp", "benches/wakeup_run.spice",
            "benches/post_wakeup.py", "benches/rig.spice", "benches/gainnet.spice", "benches/trim_code.spice",
            "benches/crossings.toml"]
    commands = re.findall(r"(?m)^command: (signoff sim .*)$", text)
    if len(commands) != len(WR_GROUPS):
        sys.exit(f"record: the log holds {len(commands)} command lines, not {len(WR_GROUPS)}")
    runs, figures, other = [], {}, {}
    for group, run, rest in re.findall(rf"(?m)^({'|'.join(WR_GROUPS)})/(wakeup_low\w*/\S+): (.*)$", text):
        if (group, run) not in runs:
            runs.append((group, run))
        figure = re.fullmatch(rf"\s*(\w+) = ({NUMBER})\s*", rest)
        if figure:
            figures.setdefault((group, run), {})[figure[1]] = float(figure[2])
        else:
            other.setdefault((group, run), []).append(rest.strip())
    for group in WR_GROUPS:
        if not any(g == group for g, _ in runs):
            sys.exit(f"record: the log holds no run of {group}")
    body = [sources_line(used), "", "Commands (not run by CI):", ""] + [f"    {c}" for c in commands]
    body += ["", "Runs: " + "; ".join(f"{g}, {what}" for g, what in WR_GROUPS.items()) + ". Each is the wake-up bench "
             "benches/wakeup_low.sp (en just after a clk edge) or wakeup_low_early.sp, gain 100, the bench's electrode; t_settle is the end of "
             "the chopping period after the period-averaged output's last exit from its 0.1 % band, less en; "
             "t_wake is printed only where ready rose after that and within 150 us of en (benches/post_wakeup.py).", "",
             "| runs | run | final, V | t_settle, us | ready, us | ready after settling, us | t_wake, us |",
             "|---|---|---|---|---|---|---|"]
    limit = limits("wakeup.t_wake_us")[0][1]
    misses = []
    for group, run in runs:
        fig = figures.get((group, run), {})
        cells = [f"{fig[k]:{f}}" if k in fig else "-" for k, f in
                 (("out_final_v", ".4f"), ("t_settle_us", ".1f"), ("t_ready_us", ".1f"), ("ready_after_us", ".1f"), ("t_wake_us", ".1f"))]
        body.append(f"| {group} | {run} | " + " | ".join(cells) + " |")
        if fig.get("t_settle_us", -math.inf) > limit:
            misses.append(f"- {group} {run}: settled at {fig['t_settle_us']:.1f} us, over {limit:g} us")
        if "t_settle_us" not in fig and (group, run) not in other:
            misses.append(f"- {group} {run}: no settling time and no message from the bench")
        misses += [f"- {group} {run}: {line}" for line in other.get((group, run), [])]
    body += ["", "Misses:" if misses else f"No miss: every run settled within {limit:g} us and raised ready after it.", ""]
    return body + misses + [""]


def source_of(kind, text):
    """Which netlists the figures come from: front (the drawn core) is simulated from its extracted
    layout unless the run said --schematic; the other leaves have no layout."""
    if kind == "blocks":
        return "figures from the leaf blocks' schematic netlists (signoff sim, kind models; no block bench holds the drawn core)"
    if "--schematic" in text:
        return "figures from the schematic netlists (signoff sim --schematic, kind models)"
    return ("figures from signoff sim (kind models) with the input core (front) extracted from its layout, "
            "capacitance only, and the other leaves from their schematics")


def main(kind, log, out):
    text = Path(log).read_text()
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or not any(re.search(r"\w+=\S", line) for line in lines):
        sys.exit(f"record: {log} holds no figures")
    body = [f"# {TITLES[kind]}", "",
            f"Generated by tools/record.py from the output of what `make {kind}` runs, on {datetime.date.today().isoformat()}:",
            source_of(kind, text) + ", as the command printed them.", ""]
    if kind == "trim-sweep":
        body += trim_sweep_body(text)
    if kind == "iin-tolerance":
        runs = {}
        for bench in ("iin", "iin_halftol"):
            line = next((l for l in lines if l.startswith(f"{bench} tt:")), "")
            runs[bench] = dict(re.findall(r"(iin[pn]_vcm\d+)_pa=(-?[\d.e+-]+)", line))
            if len(runs[bench]) != 6:
                sys.exit(f"record: {log} lacks the six currents of {bench}")
        body += ["| pin, point | tolerances as in the deck, pA | halved, pA | move, pA |", "|---|---|---|---|"]
        moves = {}
        for key in sorted(runs["iin"]):
            a, b = float(runs["iin"][key]), float(runs["iin_halftol"][key])
            moves[key] = abs(b - a)
            body.append(f"| {key} | {a:.3f} | {b:.3f} | {moves[key]:.3f} |")
        worst = max(moves, key=moves.get)
        verdict = "within" if moves[worst] < 2 else "NOT within"
        body += ["", f"Largest move: {moves[worst]:.2f} pA ({worst}), {verdict} the 2 pA that the architecture's "
                 "bench table asks of the iin bench's tolerances.", ""]
    if kind == "iin-mc":
        body += iin_mc_body(text)
    if kind == "iin-mechanism":
        body += iin_mechanism_body(text)
    if kind == "crossings":
        body += crossings_body(text)
    if kind == "r1-check":
        body += r1_body(text)
    if kind == "trim-ends":
        body += trim_ends_body(text)
    if kind == "iin-window":
        body += window_body(text, "iin_window", "pa", IIN_RESOLUTION_PA,
                            ["blocks", "netlist", "rtl", "layout", "benches/iin.py", "benches/iin_run.sp", "benches/rig.spice"],
                            "Each corner: the iin bench's three common modes (0.5, 1.0, 1.6 V) at the held code, its deck run to "
                            "300 us. A window is named by its meters' start (in tenths of a us) and its count of chopping "
                            "periods; each move is the largest over both pins and the three points, against the window "
                            "2175x8 (217.5-297.5 us), which the iin bench read before the cut. Not run: mismatch samples.", "2175x4")
    if kind == "offset-window":
        body += window_body(text, "offset_window", "uv", None,
                            ["blocks", "netlist", "rtl", "layout", "benches/offset.sp", "benches/offset_window.py", "benches/rig.spice"],
                            "Each run one mismatch sample at typical (signoff's seeds), the offset bench's circuit run to 190 us. "
                            "A window is named by its start in us and holds four chopping periods; each move is the offset's "
                            "distance from the window 150-190 us, which the offset bench reads.", "150")
    if kind == "least-gain":
        body += least_gain_body(text)
    if kind == "closed-window":
        body += closed_window_body(text)
    if kind == "wakeup-window":
        body += wakeup_window_body(text)
    if kind == "wakeup-range":
        body += wakeup_range_body(text)
    if kind == "iin-window-point":
        chosen, = bench_constants("iin", "TT_METER")
        body += window_body(text, "iin_window_point", "pa", IIN_RESOLUTION_PA,
                            ["blocks", "netlist", "rtl", "layout", "benches/iin.py", "benches/iin_run.sp", "benches/rig.spice"],
                            "At typical, the point that the trim and iin_mc benches read (1.0 V, the held code) with its deck run to "
                            "300 us: tt on the nominal circuit, tt_sample_N on one mismatch sample each (signoff's seeds). A window "
                            "is named by its meters' start (in tenths of a us) and its count of chopping periods; each move is the "
                            "larger over both pins, against the window 2175x8 (217.5-297.5 us). Not run: the trim bench's other "
                            "codes (7 and 9), other corners.", f"{chosen[0] * 1e7:.0f}x{chosen[1]}")
    body += ["```"] + lines + ["```", ""]
    Path(out).write_text("\n".join(body))


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in TITLES:
        sys.exit(f"usage: record.py {'|'.join(TITLES)} LOG OUT.md")
    main(*sys.argv[1:])

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import gwmeas as gm  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "img"
CORNERS = ("tt", "slow", "fast")
STYLE = {"tt": "k-", "slow": "b--", "fast": "r-."}


def finish(fig, ax, xlabel, ylabel, title, name, legend, title_size=9):
    """Labels, title and legend of one small plot, written to doc/img/NAME."""
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=title_size)
    ax.legend(**legend)
    fig.tight_layout()
    fig.savefig(OUT / name, dpi=110)


# The records' own runs (README, results): the trim sweep's and the 30-sample mismatch record's.
TRIM_RUN, MC_RUN = "Q", "R"


def trim_sweep():
    rows = re.findall(r"^\| (\d+) \| (-?[\d.]+) \| (-?[\d.]+) \| [\d.]+ \|$",
                      (ROOT / "doc" / "trim_sweep.md").read_text(), re.M)
    if len(rows) != 16:
        raise SystemExit("plots: doc/trim_sweep.md does not hold 16 codes")
    fig, ax = plt.subplots(figsize=(4.2, 3))
    codes = [int(r[0]) for r in rows]
    ax.plot(codes, [float(r[1]) for r in rows], "ko-", ms=3, label="inp")
    ax.plot(codes, [float(r[2]) for r in rows], "bs--", ms=3, label="inn")
    ax.axhline(0, color="0.6", lw=0.8)
    finish(fig, ax, "trim code", "input current, pA", f"Input current vs trim code (tt, 1.0 V; run {TRIM_RUN}; extracted core)",
           "trim_sweep.png", {"fontsize": 7})


def iin_mc():
    rows = re.findall(r"^\| (\d+) \| (-?[\d.]+) \| (-?[\d.]+) \|$", (ROOT / "doc" / "iin_mc.md").read_text(), re.M)
    if len(rows) != 30:
        raise SystemExit("plots: doc/iin_mc.md does not hold 30 samples")
    fig, ax = plt.subplots(figsize=(4.2, 3))
    bins = [-12 + 2 * k for k in range(13)]
    for col, pin, colour in ((1, "inp", "0.2"), (2, "inn", "tab:blue")):
        ax.hist([float(r[col]) for r in rows], bins=bins, histtype="step", color=colour, lw=1.4, label=pin)
    finish(fig, ax, "input current, pA", "samples", f"Over mismatch (tt, 1.0 V, code 8, 30 samples; run {MC_RUN}; "
           "extracted core)", "iin_mc.png", {"fontsize": 7}, title_size=8)


def iin_vcm(run, name):
    fig, ax = plt.subplots(figsize=(4.2, 3))
    for corner in CORNERS:
        log = run / "spec" / "iin" / corner / "command.log"
        text = log.read_text()
        for pin, mark in (("inp", "o"), ("inn", "s")):
            pts = sorted((int(v) / 100, float(i)) for v, i in re.findall(rf"iin{pin[-1]}_vcm(\d+)_pa = (-?[\d.]+)", text))
            if len(pts) != 3:
                raise SystemExit(f"plots: {log} lacks the {pin} currents")
            ax.plot(*zip(*pts), STYLE[corner], marker=mark, ms=3, label=f"{pin} {corner}")
    finish(fig, ax, "common mode, V", "input current, pA", f"Input current (code 8; run {name}; extracted core)",
           "iin_vcm.png", {"fontsize": 6, "ncol": 2})


T_EN = 120.2e-6    # the wake-up bench's en (benches/wakeup.sp), just after the clk edge at 120 us
T_GRID = 120e-6    # chopping periods (10 us) on the clk grid from the edge before en


def wakeup(run, name):
    fig, ax = plt.subplots(figsize=(4.2, 3))
    for corner in CORNERS:
        d = gm.read_wrdata(run / "spec" / "wakeup" / corner / "wakeup.dat")
        t = d["time"]
        count = int((t[-1] - T_GRID) // 10e-6)
        avgs = gm.period_averages(t, d["v(out)"], T_GRID, 10e-6, count)
        ends = [T_GRID + 10e-6 * (k + 1) - T_EN for k in range(count)]
        ax.plot([e * 1e6 for e in ends], avgs, STYLE[corner], label=corner)
    finish(fig, ax, "time from en, us", "out, period average, V", f"Wake-up (gain 100, V_in 5 mV, V_cm 1 V; run {name}; extracted core)",
           "wakeup.png", {"fontsize": 7}, title_size=8)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py RUN_FOLDER RUN_NAME")
    OUT.mkdir(parents=True, exist_ok=True)
    run, name = Path(sys.argv[1]), sys.argv[2]
    trim_sweep()
    iin_mc()
    iin_vcm(run, name)
    wakeup(run, name)

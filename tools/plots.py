"""Draw the datasheet's curves (small PNGs in doc/img/) from a finished signoff run.

    python3 tools/plots.py build/signoff/gwalen

- trim_sweep.png: input current at each pin against the trim code (from doc/trim_sweep.md, the record
  of make trim-sweep), typical, 1.0 V common mode;
- iin_vcm.png: period-averaged current at each pin against common mode, each corner, at the
  committed trim code (the iin bench's printed figures in RUN/spec/iin/CORNER/command.log);
- wakeup.png: output averaged over each chopping period from en, each corner (RUN/spec/wakeup/CORNER/
  wakeup.dat).
Every figure comes from a kind-models run with the input core (front) extracted from its layout
and the other leaves from their schematics, unless that run used --schematic; each title says
"extracted core". Generated files: rerun this script after a run that moves them. Exits 1 if a source it needs is missing.
"""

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
    finish(fig, ax, "trim code", "input current, pA", "Input current vs trim code (tt, 1.0 V; extracted core)",
           "trim_sweep.png", {"fontsize": 7})


def iin_vcm(run):
    fig, ax = plt.subplots(figsize=(4.2, 3))
    for corner in CORNERS:
        log = run / "spec" / "iin" / corner / "command.log"
        text = log.read_text()
        for pin, mark in (("inp", "o"), ("inn", "s")):
            pts = sorted((int(v) / 100, float(i)) for v, i in re.findall(rf"iin{pin[-1]}_vcm(\d+)_pa = (-?[\d.]+)", text))
            if len(pts) != 3:
                raise SystemExit(f"plots: {log} lacks the {pin} currents")
            ax.plot(*zip(*pts), STYLE[corner], marker=mark, ms=3, label=f"{pin} {corner}")
    finish(fig, ax, "common mode, V", "input current, pA", "Period-averaged input current (code 8; extracted core)",
           "iin_vcm.png", {"fontsize": 6, "ncol": 2})


T_EN = 120.2e-6    # the wake-up bench's en (benches/wakeup.sp), just after the clk edge at 120 us
T_GRID = 120e-6    # chopping periods (10 us) on the clk grid from the edge before en


def wakeup(run):
    fig, ax = plt.subplots(figsize=(4.2, 3))
    for corner in CORNERS:
        d = gm.read_wrdata(run / "spec" / "wakeup" / corner / "wakeup.dat")
        t = d["time"]
        count = int((t[-1] - T_GRID) // 10e-6)
        avgs = gm.period_averages(t, d["v(out)"], T_GRID, 10e-6, count)
        ends = [T_GRID + 10e-6 * (k + 1) - T_EN for k in range(count)]
        ax.plot([e * 1e6 for e in ends], avgs, STYLE[corner], label=corner)
    finish(fig, ax, "time from en, us", "out, period average, V", "Wake-up (gain 100, V_in 5 mV, V_cm 1 V; extracted core)",
           "wakeup.png", {"fontsize": 7}, title_size=8)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: plots.py RUN_FOLDER")
    OUT.mkdir(parents=True, exist_ok=True)
    run = Path(sys.argv[1])
    trim_sweep()
    iin_vcm(run)
    wakeup(run)

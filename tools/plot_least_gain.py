import re
import subprocess
import sys
from datetime import date
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")
COLOUR = {"tt": "k", "slow": "b", "fast": "r"}
GAINS = (1, 2, 5, 10, 20, 100)


def least_gain(text):
    pm = {(c, int(g)): float(v) for c, g, v in
          re.findall(r"(?m)^stability_gain/(\w+): g(\d+)_pm_deg = (\S+)$", text)}
    ok = lambda g: all(pm.get((c, g), -1e9) >= 60 for c in CORNERS)
    return next((g for g in GAINS if all(ok(h) for h in GAINS if h >= g)), None)


def read(path):
    if not path.exists():
        sys.exit(f"plot_least_gain: no {path}")
    rows = [list(map(float, line.split())) for line in path.read_text().split("\n") if line.strip()]
    return [r[0] for r in rows], [r[1] for r in rows], [r[2] for r in rows]


def main(run, log, png):
    text = Path(log).read_text()
    gain = least_gain(text)
    view = "schematic core" if "front is the schematic netlist" in text else "extracted core"
    if gain is None:
        sys.exit("plot_least_gain: no gain has PM >= 60 deg at every corner in the log")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    fig, (mag, ph) = plt.subplots(2, 1, figsize=(4.6, 4.4), sharex=True)
    for corner in CORNERS:
        folder = Path(run) / "spec" / "stability_gain" / corner
        for name, style, label in ((f"loop_g{gain}.dat", "-", "break"), (f"loop_di_g{gain}.dat", "--", "double inj.")):
            f, db, deg = read(folder / name)
            mag.semilogx(f, db, style, color=COLOUR[corner], lw=1, label=f"{corner}, {label}")
            ph.semilogx(f, deg, style, color=COLOUR[corner], lw=1)
    mag.axhline(0, color="0.6", lw=0.7)
    ph.axhline(-180, color="0.6", lw=0.7)
    mag.set_ylim(-30, 75)
    ph.set_ylim(-240, -60)
    ph.set_xlim(1e3, 3e7)
    mag.set_ylabel("|loop gain|, dB")
    ph.set_ylabel("phase, deg")
    ph.set_xlabel("frequency, Hz")
    mag.set_title(f"Loop gain at closed-loop gain {gain} into 10 pF ({view})", fontsize=8)
    mag.legend(fontsize=6, ncol=2, loc="lower left")
    fig.text(0.01, 0.005, f"make least-gain, {date.today().isoformat()}, commit {commit}", fontsize=5, color="0.4")
    fig.tight_layout()
    fig.savefig(png, dpi=100)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_least_gain.py RUN LOG PNG")
    main(*sys.argv[1:])

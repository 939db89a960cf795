import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")
STYLE = {"tt": "k-", "slow": "b--", "fast": "r-."}
POINT = "noise v(out) vin lin 2 100k 101k"
SWEEP = "noise v(out) vin dec 10 10 10meg"


def sweep(deck_dir, work):
    """The noise bench's own deck from a finished run, swept over frequency instead of at 100 kHz."""
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(deck_dir / "cells.spice", work / "cells.spice")
    text = (deck_dir / "run.sp").read_text()
    if text.count(POINT) != 1 or "setplot noise1" not in text:
        raise SystemExit(f"{deck_dir}/run.sp is not the noise bench's deck as this script knows it")
    text = text.replace(POINT, SWEEP).replace("setplot noise1", "setplot noise1\nwrdata density.dat inoise_spectrum", 1)
    (work / "run.sp").write_text(text)
    # the kit's models load through its .spiceinit, which reads PDK (sky130A in this environment)
    shutil.copy(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", work)
    env = dict(os.environ, PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True, env=env)
    (work / "run.log").write_text(run.stdout + run.stderr)
    floor = re.search(r"(?m)^vn_nv = (-?[\d.eE+-]+)", run.stdout)
    if run.returncode != 0 or not floor or not (work / "density.dat").exists():
        raise SystemExit(f"{work}: the swept noise deck gave no figure (see run.log)")
    d = np.loadtxt(work / "density.dat")
    return d[:, 0], d[:, 1] * 1e9


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: noise_density.py RUN_FOLDER RUN_NAME OUT.png")
    run, name, png = Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3])
    fig, ax = plt.subplots(figsize=(4.2, 3))
    for corner in CORNERS:
        f, vn = sweep(run / "spec" / "noise" / corner, ROOT / "build" / "noise_density" / corner)
        at = vn[np.argmin(abs(f - 1e5))]
        print(f"{corner}: {at:.1f} nV/rtHz at 100 kHz, {vn[np.argmin(abs(f - 10))]:.0f} at 10 Hz")
        ax.loglog(f, vn, STYLE[corner], label=f"{corner} ({at:.1f} at 100 kHz)")
    ax.axvline(1e5, color="0.6", lw=0.8)
    ax.set_xlabel("frequency, Hz")
    ax.set_ylabel("input-referred noise, nV/rtHz")
    ax.set_title(f"Noise, choppers static (.noise; run {name}; extracted core)", fontsize=8)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(png, dpi=110)


if __name__ == "__main__":
    main()

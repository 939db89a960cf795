import os
import re
import sys
from pathlib import Path

import deck
import gwmeas as gm
import r1_fold

REFERENCE_STOP = 190e-6        # the offset bench's stop before the cut
WINDOWS = (110e-6, 120e-6, 130e-6, 140e-6, 150e-6)   # start of each window
COUNT = 4                      # whole chopping periods a window
SAVED = ("v(out)", "v(ref)", "v(xdut.ga)", "v(xdut.gb)")


def write(folder, tol):
    path = deck.write(r1_fold.OFFSET, folder, {}, tol)
    vecs = " ".join(SAVED)
    control = "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                         f"save {vecs}", f"tran 10n {REFERENCE_STOP * 1e6:g}u 0 100n",
                         f"wrdata offset.dat {vecs}", "rusage all", ".endc"])
    text, n = re.subn(r"(?ms)^\.control$.*?^\.endc$", lambda _: control, path.read_text())
    if n != 1:
        raise RuntimeError(f"{path}: {n} control blocks, one expected")
    path.write_text(text)
    return path


def main():
    r1_fold.offset_control()       # offset.sp is still the circuit that r1_fold knows
    top = Path(os.environ.get("SIGNOFF_DIR", "."))
    # The same sample with its tolerances halved gives the resolution that the windows' moves are
    # read against.
    folders = {"base": top / "offset_window", "half": top / "offset_window_halftol"}
    deck.run_all([write(folders["base"], 1.0), write(folders["half"], 0.5)])
    vos = {}
    for run, folder in folders.items():
        d = gm.read_wrdata(folder / "offset.dat")
        vos[run] = {w: r1_fold.offset_uv(d, w, COUNT) for w in WINDOWS}
    for w, v in vos["base"].items():
        print(f"vos_{w * 1e6:.0f}_uv = {v:.4f}")
    for w, v in vos["base"].items():
        print(f"move_{w * 1e6:.0f}_uv = {abs(v - vos['base'][WINDOWS[-1]]):.4f}")
    for w in (WINDOWS[0], WINDOWS[-1]):
        print(f"tol_move_{w * 1e6:.0f}_uv = {abs(vos['half'][w] - vos['base'][w]):.4f}")


if __name__ == "__main__":
    try:
        main()
    except gm.Dead as e:
        print(f"offset_window: no figure: {e}")
        sys.exit(1)
    except (ValueError, KeyError, RuntimeError) as e:
        print(f"offset_window: failed: {e}")
        sys.exit(1)

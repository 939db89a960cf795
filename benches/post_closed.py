"""Post script of the closed bench: the IP's closed-loop gain error and its supply current.

Reads closed.dat from $SIGNOFF_DIR (the deck's wrdata) and prints, in the rows' units:
  gain_err_pct  100 * (gain / (1 + Rf/Rg) - 1), gain = d(out)/d(EMF) between the two EMF levels,
                Rf/Rg = d(out - inn)/d(inn - ref), the network's own ratio at the operating point (R8)
  idd_ua        analog supply current, averaged over the first level's window
Each level is read over the four whole chopping periods that end at the EMF's step (T_STEP) and at
the run's end (T_STOP); both must be where the data put them.
Signs of life (design review R3), each refusing the figures: ga and gb chop with at least 0.8 of
the expected gate swing (0.84 * vamp, the coupling divider), out sits within 1 % of its target
V_ref + 100 * V_in at each level, and ready has risen.

    python3 benches/post_closed.py window

is the command bench of make closed-window (design review R29, R34, outside CI): the deck as it
stands (old), the same with its tolerances halved (half), and the deck on a shorter timeline
(new: CANDIDATE, EMF step and stop), three ngspice runs at once in $SIGNOFF_DIR; prints each run's
figures (suffixes _new, _half, _old), move_NAME (new against old) and tol_move_NAME (half against
old).
"""

import os
import re
from pathlib import Path

import numpy as np

import gwmeas as gm

PERIOD = 10e-6
COUNT = 4
T_STEP = 240e-6                 # closed.sp's t_step: the EMF from V_cm + 5 mV to V_cm - 5 mV
T_STOP = 420e-6                 # closed.sp's stop
# A timeline 40 us shorter (the first level read 85 us after chopping starts, not 125 us): make
# closed-window (doc/closed_window.md) moved the gain error by more than halving the tolerances does.
CANDIDATE = (200e-6, 380e-6)
VSTEP = 5e-3                    # EMF - V_cm at the first level; minus that at the second
COUPLING = 0.84                 # gate swing / vamp: Cc / (Cc + gate load), chop_in's divider


def figures(d, t_step, t_stop, vddd):
    """{name: value} of one run's waveforms d, its EMF stepping at t_step and the run ending at
    t_stop. Raises gm.Dead for a dead circuit, ValueError for data that do not end at t_stop or an
    EMF that is not at its levels in the windows."""
    t = d["time"]
    if abs(t[-1] - t_stop) > 1e-9:
        raise ValueError(f"the data end at {t[-1] * 1e6:.4f} us, not at {t_stop * 1e6:g} us")
    windows = (t_step - COUNT * PERIOD, t_stop - COUNT * PERIOD)
    avg = {name: [float(gm.period_averages(t, d[name], w, PERIOD, COUNT).mean()) for w in windows]
           for name in ("v(out)", "v(inn)", "v(ref)", "v(emf)", "i(vdda)")}
    for k, sign in enumerate((1, -1)):
        gm.require_near(avg["v(emf)"][k] - avg["v(ref)"][k], sign * VSTEP, 1e-6, f"EMF - V_cm at level {k + 1}")
    after = float(np.interp(t_step + 1e-6, t, d["v(emf)"] - d["v(ref)"]))
    gm.require_near(after, -VSTEP, 1e-6, f"EMF - V_cm 1 us after the step at {t_step * 1e6:g} us")
    vamp = float(gm.period_averages(t, d["v(xdut.xop.vamp)"], windows[0], PERIOD, COUNT).mean())
    for gate in ("v(xdut.ga)", "v(xdut.gb)"):
        gm.require_chopping(t, d[gate], min_swing=0.8 * COUPLING * vamp, min_edges=2 * COUNT, t_from=windows[0])
    for k, sign in enumerate((1, -1)):
        target = avg["v(ref)"][k] + 100 * sign * VSTEP
        gm.require_near(avg["v(out)"][k], target, 0.01 * target, f"out at level {k + 1}")
    if d["v(ready)"][-1] < 0.5 * vddd:
        raise gm.Dead("ready never rose")
    dout = avg["v(out)"][0] - avg["v(out)"][1]
    demf = avg["v(emf)"][0] - avg["v(emf)"][1]
    ratio = ((avg["v(out)"][0] - avg["v(inn)"][0]) - (avg["v(out)"][1] - avg["v(inn)"][1])) / (
        (avg["v(inn)"][0] - avg["v(ref)"][0]) - (avg["v(inn)"][1] - avg["v(ref)"][1]))
    return {"network_ratio": ratio, "gain": dout / demf, "gain_err_pct": gm.gain_error_pct(dout, demf, ratio),
            "idd_ua": -avg["i(vdda)"][0] * 1e6}


FORMATS = {"network_ratio": ".6f", "gain": ".6f", "gain_err_pct": ".5f", "idd_ua": ".4f"}


def main():
    d = gm.run_data("closed.dat")
    for name, value in figures(d, T_STEP, T_STOP, float(os.environ["SIGNOFF_VDDD"])).items():
        print(f"{name} = {value:{FORMATS[name]}}")


def window():
    import deck
    template = Path(__file__).with_name("closed.sp")
    top = Path(os.environ.get("SIGNOFF_DIR", "."))
    runs = {"old": ((T_STEP, T_STOP), 1.0), "half": ((T_STEP, T_STOP), 0.5), "new": (CANDIDATE, 1.0)}
    tran = f"tran 10n {T_STOP * 1e6:g}u 0 100n"
    decks = {}
    for run, ((step, stop), tol) in runs.items():
        path = deck.write(template, top / run, {"t_step": f"{step * 1e6:g}u"}, tol)
        text, n = re.subn(rf"(?m)^{re.escape(tran)}$", f"tran 10n {stop * 1e6:g}u 0 100n", path.read_text())
        if n != 1:
            raise RuntimeError(f"closed.sp: no single line '{tran}' (T_STOP)")
        path.write_text(text)
        decks[run] = path
    deck.run_all(list(decks.values()))
    vddd = float(os.environ["SIGNOFF_VDDD"])
    found = {run: figures(gm.read_wrdata(path.parent / "closed.dat"), *runs[run][0], vddd) for run, path in decks.items()}
    for run, fig in found.items():
        for name, value in fig.items():
            print(f"{name}_{run} = {value:{FORMATS[name]}}")
    for name in ("gain_err_pct", "idd_ua"):
        print(f"move_{name} = {abs(found['new'][name] - found['old'][name]):.5f}")
        print(f"tol_move_{name} = {abs(found['half'][name] - found['old'][name]):.5f}")


if __name__ == "__main__":
    gm.run_post_or_window("closed", main, window)

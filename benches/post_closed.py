import os
import re
from pathlib import Path

import numpy as np

import gwmeas as gm

PERIOD = 10e-6
COUNT = 4
T_STEP = 240e-6                 # closed.sp's t_step, the EMF from V_cm + 5 mV to V_cm - 5 mV
T_STOP = 420e-6                 # closed.sp's stop
# Timeline 40 us shorter, the first level read 85 us after chopping starts instead of 125 us. Its
# record (make closed-window, doc/closed_window.md) moved the gain error by more than halving the
# tolerances does, so the deck keeps its own.
CANDIDATE = (200e-6, 380e-6)
VSTEP = 5e-3                    # EMF - V_cm at the first level, its negative at the second
COUPLING = 0.84                 # gate swing over vamp, chop_in's divider Cc / (Cc + gate load)


def figures(d, t_step, t_stop, vddd):
    """{name: value} of one run's waveforms d, its EMF stepping at t_step and the run ending at t_stop."""
    t = d["time"]
    if abs(t[-1] - t_stop) > 1e-9:
        raise ValueError(f"the data end at {t[-1] * 1e6:.4f} us, not at {t_stop * 1e6:g} us")
    # Each level over the four whole chopping periods that end at the step and at the stop.
    windows = (t_step - COUNT * PERIOD, t_stop - COUNT * PERIOD)
    avg = {name: [float(gm.period_averages(t, d[name], w, PERIOD, COUNT).mean()) for w in windows]
           for name in ("v(out)", "v(inn)", "v(ref)", "v(emf)", "i(vdda)")}
    for k, sign in enumerate((1, -1)):
        gm.require_near(avg["v(emf)"][k] - avg["v(ref)"][k], sign * VSTEP, 1e-6, f"EMF - V_cm at level {k + 1}")
    after = float(np.interp(t_step + 1e-6, t, d["v(emf)"] - d["v(ref)"]))
    gm.require_near(after, -VSTEP, 1e-6, f"EMF - V_cm 1 us after the step at {t_step * 1e6:g} us")

    # Signs of life
    vamp = float(gm.period_averages(t, d["v(xdut.xop.vamp)"], windows[0], PERIOD, COUNT).mean())
    for gate in ("v(xdut.ga)", "v(xdut.gb)"):
        gm.require_chopping(t, d[gate], min_swing=0.8 * COUPLING * vamp, min_edges=2 * COUNT, t_from=windows[0])
    for k, sign in enumerate((1, -1)):
        target = avg["v(ref)"][k] + 100 * sign * VSTEP
        gm.require_near(avg["v(out)"][k], target, 0.01 * target, f"out at level {k + 1}")
    if d["v(ready)"][-1] < 0.5 * vddd:
        raise gm.Dead("ready never rose")

    # Gain against the network's own ratio Rf/Rg at the operating point (design review R8)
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
    """Record of make closed-window: the deck as it stands, with halved tolerances, and on CANDIDATE."""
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

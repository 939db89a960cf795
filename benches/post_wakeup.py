import argparse
import os
import re
from pathlib import Path

import numpy as np

import gwmeas as gm

PERIOD = 10e-6           # the chopping period (clk at 200 kHz, divided by two)
T_FIRST = 5e-6           # averaging windows start here, on clk's 5 us grid
COUPLING = 0.84
READY_MAX = 150e-6       # ready within 150 us of en (R13)
BAND = 1e-3
T_STOP = 340e-6          # wakeup_run.spice's t_stop, whose last two periods (315-335 us) give the final
OLD_STOP = 430e-6        # its t_stop before make wakeup-window's record (doc/wakeup_window.md)
CUTS = (300e-6, 320e-6, 340e-6, 360e-6, 380e-6)   # the old run's data cut here


def figures(d, t_en, vddd, fig):
    """Figures of waveforms d, en rising at t_en, into fig as found, so a failed check keeps the earlier."""
    t = d["time"]
    count = int((t[-1] - T_FIRST) // PERIOD)
    avgs = gm.period_averages(t, d["v(out)"], T_FIRST, PERIOD, count)
    final = float(avgs[-2:].mean())
    ref = float(gm.period_averages(t, d["v(ref)"], T_FIRST, PERIOD, count).mean())
    # The electrode's EMF against V_cm, read from the bench's own source (decks set it per case)
    vin = float(gm.period_averages(t, d["v(emf)"] - d["v(ref)"], t[-1] - 2 * PERIOD, PERIOD, 2).mean())
    fig["out_final_v"] = final
    gm.require_near(final, ref + 100 * vin, 0.01 * (ref + 100 * vin), "final output")
    vth = 0.5 * vddd
    up = np.flatnonzero((t > t_en) & (d["v(ready)"] > vth))
    if not up.size or d["v(ready)"][-1] < vth:
        raise gm.Dead("ready never rose (or fell again)")
    t_ready = float(t[up[0]])
    vamp = float(gm.period_averages(t, d["v(xdut.xop.vamp)"], t[-1] - 2 * PERIOD, PERIOD, 2).mean())
    for gate in ("v(xdut.ga)", "v(xdut.gb)"):
        gm.require_chopping(t, d[gate], 0.8 * COUPLING * vamp, 4, t[-1] - 2 * PERIOD)
    band = BAND * final
    t_set = gm.settle_time_periods(T_FIRST, PERIOD, avgs, final, band)
    after = T_FIRST + PERIOD * np.arange(count) >= t_en
    # How far the final can move without moving t_wake
    fig["band_margin_uv"] = float(np.min(np.abs(np.abs(avgs[after] - final) - band))) * 1e6
    fig["t_ready_us"] = (t_ready - t_en) * 1e6
    fig["ready_after_us"] = (t_ready - t_set) * 1e6
    fig["t_settle_us"] = (t_set - t_en) * 1e6
    # Ready must mean settled, within READY_MAX of en (design review R13).
    if t_ready < t_set:
        raise gm.Dead(f"ready rose {(t_set - t_ready) * 1e6:.1f} us before the output settled")
    if t_ready - t_en > READY_MAX:
        raise gm.Dead(f"ready rose {(t_ready - t_en) * 1e6:.1f} us after en, over {READY_MAX * 1e6:.0f} us")
    fig["t_wake_us"] = (t_set - t_en) * 1e6
    # First edge's kick, the charge into inp from chop_en's rise to the end of its period (R10)
    ce = d["v(xdut.ce_h)"]
    rise = np.flatnonzero(ce > 0.5 * ce.max())
    if rise.size:
        t0 = t[rise[0]]
        t1 = T_FIRST + PERIOD * (np.floor((t0 - T_FIRST) / PERIOD) + 1)
        q = gm.period_averages(t, d["i(vinp)"], t0, t1 - t0, 1)[0] * (t1 - t0)
        fig["q_first_pc"] = q * 1e12


FORMATS = {"out_final_v": ".6f", "band_margin_uv": ".2f", "t_ready_us": ".3f", "ready_after_us": ".3f",
           "t_settle_us": ".3f", "t_wake_us": ".3f", "q_first_pc": ".4f"}


def main():
    # No default for --t-en. The wake-up deck raises en just after a clk rising edge, the early deck
    # just before.
    ap = argparse.ArgumentParser()
    ap.add_argument("--t-en", type=float, required=True)
    args = ap.parse_args()
    d = gm.run_data("wakeup.dat")
    fig = {}
    try:
        figures(d, args.t_en, float(os.environ["SIGNOFF_VDDD"]), fig)
    finally:
        for name, value in fig.items():
            print(f"{name} = {value:{FORMATS[name]}}")


def window():
    """Record of make wakeup-window: the deck as it stands, with halved tolerances, and run to OLD_STOP."""
    import deck
    ap = argparse.ArgumentParser()
    ap.add_argument("mode")
    ap.add_argument("--deck", required=True)
    ap.add_argument("--t-en", type=float, required=True)
    args = ap.parse_args()
    template = Path(__file__).with_name(args.deck)
    top = Path(os.environ.get("SIGNOFF_DIR", "."))
    if len(re.findall(rf"(?m)^\.param .*\bt_stop={T_STOP * 1e6:g}u\b", deck.inline(template))) != 1:
        raise RuntimeError(f"{args.deck}: no single '.param ... t_stop={T_STOP * 1e6:g}u' (T_STOP)")
    runs = {"new": ({}, 1.0), "half": ({}, 0.5), "old": ({"t_stop": f"{OLD_STOP * 1e6:g}u"}, 1.0)}
    decks = {run: deck.write(template, top / run, params, tol) for run, (params, tol) in runs.items()}
    deck.run_all(list(decks.values()))
    vddd = float(os.environ["SIGNOFF_VDDD"])
    found = {run: {} for run in decks}
    for run, path in decks.items():
        try:
            figures(gm.read_wrdata(path.parent / "wakeup.dat"), args.t_en, vddd, found[run])
        finally:
            for name, value in found[run].items():
                print(f"{name}_{run} = {value:{FORMATS[name]}}")
    # What the deck computes when it stops at each cut
    old = gm.read_wrdata(decks["old"].parent / "wakeup.dat")
    for cut in CUTS:
        keep = old["time"] <= cut * (1 + 1e-9)
        tag = f"cut{cut * 1e6:.0f}"
        found[tag] = {}
        try:
            figures({k: v[keep] for k, v in old.items()}, args.t_en, vddd, found[tag])
        finally:
            for name, value in found[tag].items():
                print(f"{name}_{tag} = {value:{FORMATS[name]}}")
    for name, scale, unit in (("t_wake_us", 1, "us"), ("out_final_v", 1e6, "uv"), ("q_first_pc", 1, "pc")):
        base = name.rsplit("_", 1)[0]
        for run in ["new"] + [r for r in found if r.startswith("cut")]:
            if name in found[run] and name in found["old"]:
                tag = "" if run == "new" else f"_{run}"
                print(f"move_{base}_{unit}{tag} = {abs(found[run][name] - found['old'][name]) * scale:.4f}")
        if name in found["half"] and name in found["new"]:
            print(f"tol_move_{base}_{unit} = {abs(found['half'][name] - found['new'][name]) * scale:.4f}")


if __name__ == "__main__":
    gm.run_post_or_window("wakeup", main, window)

"""Post script of the wakeup bench: enable to the period-averaged output within 0.1 % of final.

Reads wakeup.dat ($SIGNOFF_DIR). Prints t_wake_us (from en to the end of the first chopping
period after the last period whose average lies outside +-0.1 % of final), out_final_v, t_ready_us
(en to ready's rise), ready_after_us (ready's rise less t_wake: ready must mean "settled", design
review R13), and q_first_pc, the charge into inp from chop_en's rise to the end of that chopping
period (the first edge's kick, R10). Signs of life (R3): the final average within 1 % of
V_ref + 100 V_in, and ga, gb chopping with at least 0.8 of the expected gate swing. No t_wake_us
is printed unless ready rose after the output settled (ready_after_us >= 0) and within 150 us
of en (R13).
Argument: --t-en SECONDS, the time at which the deck raises en (required: the wake-up deck raises
it just after a clk rising edge, the early one just before).
"""

import argparse
import os

import numpy as np

import gwmeas as gm

PERIOD = 10e-6           # the chopping period (clk at 200 kHz, divided by two)
T_FIRST = 5e-6           # averaging windows start here: whole chopping periods on clk's 5 us grid
VIN = 5e-3
COUPLING = 0.84
READY_MAX = 150e-6       # ready within 150 us of en (R13)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--t-en", type=float, required=True)
    t_en = ap.parse_args().t_en
    d = gm.run_data("wakeup.dat")
    t = d["time"]
    count = int((t[-1] - T_FIRST) // PERIOD)
    avgs = gm.period_averages(t, d["v(out)"], T_FIRST, PERIOD, count)
    final = float(avgs[-2:].mean())
    ref = float(gm.period_averages(t, d["v(ref)"], T_FIRST, PERIOD, count).mean())
    print(f"out_final_v = {final:.6f}")
    gm.require_near(final, ref + 100 * VIN, 0.01 * (ref + 100 * VIN), "final output")
    vth = 0.5 * float(os.environ["SIGNOFF_VDDD"])
    up = np.flatnonzero((t > t_en) & (d["v(ready)"] > vth))
    if not up.size or d["v(ready)"][-1] < vth:
        raise gm.Dead("ready never rose (or fell again)")
    t_ready = float(t[up[0]])
    vamp = float(gm.period_averages(t, d["v(xdut.xop.vamp)"], t[-1] - 2 * PERIOD, PERIOD, 2).mean())
    for gate in ("v(xdut.ga)", "v(xdut.gb)"):
        gm.require_chopping(t, d[gate], 0.8 * COUPLING * vamp, 4, t[-1] - 2 * PERIOD)
    t_set = gm.settle_time_periods(T_FIRST, PERIOD, avgs, final, 1e-3 * final)
    print(f"t_ready_us = {(t_ready - t_en) * 1e6:.3f}")
    print(f"ready_after_us = {(t_ready - t_set) * 1e6:.3f}")
    print(f"t_settle_us = {(t_set - t_en) * 1e6:.3f}")
    if t_ready < t_set:
        raise gm.Dead(f"ready rose {(t_set - t_ready) * 1e6:.1f} us before the output settled")
    if t_ready - t_en > READY_MAX:
        raise gm.Dead(f"ready rose {(t_ready - t_en) * 1e6:.1f} us after en, over {READY_MAX * 1e6:.0f} us")
    print(f"t_wake_us = {(t_set - t_en) * 1e6:.3f}")
    ce = d["v(xdut.ce_h)"]
    rise = np.flatnonzero(ce > 0.5 * ce.max())
    if rise.size:
        t0 = t[rise[0]]
        t1 = T_FIRST + PERIOD * (np.floor((t0 - T_FIRST) / PERIOD) + 1)
        q = gm.period_averages(t, d["i(vinp)"], t0, t1 - t0, 1)[0] * (t1 - t0)
        print(f"q_first_pc = {q * 1e12:.4f}")


if __name__ == "__main__":
    gm.run_post("wakeup", main)

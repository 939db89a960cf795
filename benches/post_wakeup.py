"""Post script of the wakeup bench: enable to the period-averaged output within 0.1 % of final.

Reads wakeup.dat ($SIGNOFF_DIR). Prints t_wake_us (from en to the end of the first clk period
after the last period whose average lies outside +-0.1 % of final), out_final_v, and q_first_pc,
the charge into inp from chop_en's rise to the end of that clk period (the first edge's kick,
design review R10). Signs of life (R3): the final average within 1 % of V_ref + 100 V_in, ready
risen, and ga, gb chopping with at least 0.8 of the expected gate swing.
"""

import os

import numpy as np

import gwmeas as gm

PERIOD = 10e-6
T_EN = 10.2e-6
T_FIRST = 10e-6          # the clk period in which en rises starts here
VIN = 5e-3
COUPLING = 0.84


def main():
    d = gm.run_data("wakeup.dat")
    t = d["time"]
    count = int((t[-1] - T_FIRST) // PERIOD)
    avgs = gm.period_averages(t, d["v(out)"], T_FIRST, PERIOD, count)
    final = float(avgs[-2:].mean())
    ref = float(gm.period_averages(t, d["v(ref)"], T_FIRST, PERIOD, count).mean())
    print(f"out_final_v = {final:.6f}")
    gm.require_near(final, ref + 100 * VIN, 0.01 * (ref + 100 * VIN), "final output")
    if d["v(ready)"][-1] < 0.5 * float(os.environ["SIGNOFF_VDDD"]):
        raise gm.Dead("ready never rose")
    vamp = float(gm.period_averages(t, d["v(xdut.xop.vamp)"], t[-1] - 2 * PERIOD, PERIOD, 2).mean())
    for gate in ("v(xdut.ga)", "v(xdut.gb)"):
        gm.require_chopping(t, d[gate], 0.8 * COUPLING * vamp, 4, t[-1] - 2 * PERIOD)
    t_set = gm.settle_time_periods(T_FIRST, PERIOD, avgs, final, 1e-3 * final)
    print(f"t_wake_us = {(t_set - T_EN) * 1e6:.3f}")
    ce = d["v(xdut.ce_h)"]
    rise = np.flatnonzero(ce > 0.5 * ce.max())
    if rise.size:
        t0 = t[rise[0]]
        t1 = T_FIRST + PERIOD * (np.floor((t0 - T_FIRST) / PERIOD) + 1)
        q = gm.period_averages(t, d["i(vinp)"], t0, t1 - t0, 1)[0] * (t1 - t0)
        print(f"q_first_pc = {q * 1e12:.4f}")


if __name__ == "__main__":
    gm.run_post("wakeup", main)

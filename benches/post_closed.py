"""Post script of the closed bench: the IP's closed-loop gain error and its supply current.

Reads closed.dat from $SIGNOFF_DIR (the deck's wrdata) and prints, in the rows' units:
  gain_err_pct  100 * (gain / (1 + Rf/Rg) - 1), gain = d(out)/d(EMF) between the two EMF levels,
                Rf/Rg = d(out - inn)/d(inn - ref), the network's own ratio at the operating point (R8)
  idd_ua        analog supply current, averaged over the first level's window
Signs of life (design review R3), each refusing the figures: ga and gb chop with at least 0.8 of
the expected gate swing (0.84 * vamp, the coupling divider), out sits within 1 % of its target
V_ref + 100 * V_in at each level, and ready has risen.
"""

import os

import gwmeas as gm

PERIOD = 10e-6
WINDOWS = (200e-6, 380e-6)      # start of each level's averaging window: 4 whole chopping periods
COUNT = 4
VSTEP = 5e-3                    # EMF - V_cm at the first level; minus that at the second
COUPLING = 0.84                 # gate swing / vamp: Cc / (Cc + gate load), chop_in's divider


def main():
    d = gm.run_data("closed.dat")
    t = d["time"]
    avg = {name: [float(gm.period_averages(t, d[name], w, PERIOD, COUNT).mean()) for w in WINDOWS]
           for name in ("v(out)", "v(inn)", "v(ref)", "v(emf)", "i(vdda)")}
    vamp = float(gm.period_averages(t, d["v(xdut.xop.vamp)"], WINDOWS[0], PERIOD, COUNT).mean())
    for gate in ("v(xdut.ga)", "v(xdut.gb)"):
        gm.require_chopping(t, d[gate], min_swing=0.8 * COUPLING * vamp, min_edges=2 * COUNT, t_from=WINDOWS[0])
    for k, sign in enumerate((1, -1)):
        target = avg["v(ref)"][k] + 100 * sign * VSTEP
        gm.require_near(avg["v(out)"][k], target, 0.01 * target, f"out at level {k + 1}")
    if d["v(ready)"][-1] < 0.5 * float(os.environ["SIGNOFF_VDDD"]):
        raise gm.Dead("ready never rose")
    dout = avg["v(out)"][0] - avg["v(out)"][1]
    demf = avg["v(emf)"][0] - avg["v(emf)"][1]
    ratio = ((avg["v(out)"][0] - avg["v(inn)"][0]) - (avg["v(out)"][1] - avg["v(inn)"][1])) / (
        (avg["v(inn)"][0] - avg["v(ref)"][0]) - (avg["v(inn)"][1] - avg["v(ref)"][1]))
    print(f"network_ratio = {ratio:.6f}")
    print(f"gain = {dout / demf:.6f}")
    print(f"gain_err_pct = {gm.gain_error_pct(dout, demf, ratio):.5f}")
    print(f"idd_ua = {-avg['i(vdda)'][0] * 1e6:.4f}")


if __name__ == "__main__":
    gm.run_post("closed", main)

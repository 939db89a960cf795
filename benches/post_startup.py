"""Post script of the startup bench: enable to bias current within 5 % of its final value.

Reads startup.dat ($SIGNOFF_DIR) and prints t_bias_us (from en at 5 us to the last exit of the
analog supply current from +-5 % of its final value, the average over 40-45 us) and ifinal_ua.
The final current must lie within 10 % of the value expected at the corner (EXPECTED_UA), or the
bias never reached its operating point and t_bias_us is printed as 1e6 us, which fails the row
(design review R3: a bias that never starts must not pass with t_bias = 0).
EXPECTED_UA: the analog part in its rest state (the bias phase: chop_en low), as measured at each
corner on the schematic (signoff sim startup, in the work on clock duty, ready and the rest state):
bias 7.5, amplitude generator 7.5, tail 20 and two mirror branches 10 uA at typical, plus the clock
driver at rest; stage 2 is off through the bias phase (enabled by chop_en, so that out rests at
V_cm), so its 40 uA are not in the sum. A bias that is off, stuck or off its unit current by more
than 10 % is refused. (Earlier values: 87.7 / 84.2 / 92.2 uA with stage 2 on in the rest state;
the first cut's 102.1 / 94.7 / 112.9 uA were taken with ga lost from its 1 GOhm forcing and out at
the rail.)
"""

import os
import sys

import gwmeas as gm

T_EN = 5e-6
EXPECTED_UA = {"tt": 45.8, "slow": 44.0, "fast": 48.2}


def main():
    # --crossing: a corner crossing outside CI (benches/crossings.toml), where no current is
    # expected: the current and the time are printed with no sign-of-life window.
    crossing = sys.argv[1:] == ["--crossing"]
    if sys.argv[1:] and not crossing:
        raise ValueError(f"unknown arguments {sys.argv[1:]}")
    d = gm.run_data("startup.dat")
    t, idd = d["time"], -d["i(vdda)"]
    final = float(gm.period_averages(t, idd, 40e-6, 5e-6, 1)[0])
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in EXPECTED_UA and not crossing:
        raise ValueError(f"no expected current for corner {corner!r}")
    print(f"ifinal_ua = {final * 1e6:.3f}")
    if not crossing and abs(final * 1e6 - EXPECTED_UA[corner]) > 0.1 * EXPECTED_UA[corner]:
        # The bias never reached its operating current: the time to it is unbounded, printed as
        # 1e6 us so that the row fails with a figure (a refusal would read as a crash, no catch).
        print(f"startup: the final supply current {final * 1e6:.3f} uA is not within 10 % of the "
              f"{EXPECTED_UA[corner]} uA expected at {corner}: the bias never reached its operating point")
        print("t_bias_us = 1000000")
        return
    t_set = gm.settle_time(t, idd, final, 0.05 * final, t_from=T_EN)
    print(f"t_bias_us = {(t_set - T_EN) * 1e6:.4f}")


if __name__ == "__main__":
    gm.run_post("startup", main)

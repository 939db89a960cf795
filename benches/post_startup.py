"""Post script of the startup bench: enable to bias current within 5 % of its final value.

Reads startup.dat ($SIGNOFF_DIR) and prints t_bias_us (from en at 5 us to the last exit of the
analog supply current from +-5 % of its final value, the average over 40-45 us) and ifinal_ua.
The final current must lie within 10 % of the value expected at the corner (EXPECTED_UA), or no
figure is given (design review R3: a bias that never starts must not pass with t_bias = 0).
EXPECTED_UA: the analog part at rest, as measured at each corner by the clean-clone CI run of the
mismatch issue (schematic), with out at V_cm and ga held at V_cm - dv_force: bias 7.5, amplitude
generator 7.5, tail 20, two mirror branches 10 and stage 2 40 uA at typical, plus the clock driver
at rest; a bias that is off, stuck or off its unit current by more than 10 % is refused. (The first
cut's 102.1 / 94.7 / 112.9 uA were taken with ga lost from its 1 GOhm forcing and out at the rail.)
"""

import os

import gwmeas as gm

T_EN = 5e-6
EXPECTED_UA = {"tt": 87.7, "slow": 84.2, "fast": 92.2}


def main():
    d = gm.run_data("startup.dat")
    t, idd = d["time"], -d["i(vdda)"]
    final = float(gm.period_averages(t, idd, 40e-6, 5e-6, 1)[0])
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in EXPECTED_UA:
        raise ValueError(f"no expected current for corner {corner!r}")
    print(f"ifinal_ua = {final * 1e6:.3f}")
    gm.require_near(final * 1e6, EXPECTED_UA[corner], 0.1 * EXPECTED_UA[corner], "final supply current (uA)")
    t_set = gm.settle_time(t, idd, final, 0.05 * final, t_from=T_EN)
    print(f"t_bias_us = {(t_set - T_EN) * 1e6:.4f}")


if __name__ == "__main__":
    gm.run_post("startup", main)

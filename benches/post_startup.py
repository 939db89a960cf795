import os
import sys

import gwmeas as gm

T_EN = 5e-6                    # en rises
# Rest-state supply current (bias phase, chop_en low) on the schematic at each corner. Bias 7.5,
# ampgen 7.5, tail 20 and two mirror branches 10 uA at typical, plus the clock driver at rest. Stage 2
# stays off until chop_en, so its 40 uA are not in the sum.
EXPECTED_UA = {"tt": 45.8, "slow": 44.0, "fast": 48.2}


def main():
    # --crossing runs a corner crossing outside CI (benches/crossings.toml) with no expected current,
    # so no sign-of-life window.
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
        # Print the unbounded time as 1e6 us so that the row fails on a figure. A refusal would read
        # as a crash, and a bias that never starts must never pass with t_bias = 0 (design review R3).
        print(f"startup: the final supply current {final * 1e6:.3f} uA is not within 10 % of the "
              f"{EXPECTED_UA[corner]} uA expected at {corner}: the bias never reached its operating point")
        print("t_bias_us = 1000000")
        return
    t_set = gm.settle_time(t, idd, final, 0.05 * final, t_from=T_EN)
    print(f"t_bias_us = {(t_set - T_EN) * 1e6:.4f}")


if __name__ == "__main__":
    gm.run_post("startup", main)

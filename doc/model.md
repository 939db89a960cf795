# The model

`model/gwalen.py` is the model: plain numpy, one function an equation, each named with its unit.
Input current at each pin I = f_ch · q(ΔV, V_cm) + I_leak(V_cm), with the charge per chopping
period q = q0 + k_amp (ΔV − ΔV_held) + k_cm (V_cm − 1.0 V): each period's edges leave at the pin
the part of the switches' channel and overlap charge that does not come back, which grows with
the overdrive (the switches' n-well sits on cm, so V_T does not move with the common mode), and
hand the pair's gate charge between the pins, which moves with V_cm. The `model` bench fits q by
least squares on four runs of the drawn core on the IP's own clock path, bias and fold
(`benches/front_clk_run.sp`: ck's level shifter, the clock driver, ampgen at the code, the bias,
and the fold with CH2 and CH3, o1 held at its .op level) at codes 0 and 15 and at 0.5 and 1.6 V,
and I_leak on the idle core at the same common modes. It then predicts 1.0 V at the held code 8,
a point it never sees, and runs the whole IP there once: the locked model row (≤ 20 pA) and
the project's rows model_agree_tt, _slow and _fast, abs(model − IP) ≤ floor + 25 % of abs(IP)
on the worse pin, with the floor the larger of 0.1 pA and three times the comparison's
resolution (0.153 pA, `doc/model/resolution.md`, design review R51). The core alone, which the
first model fitted, gives a third to a half of the whole IP's current at tt; the fold is what it lacked
(`doc/failures.md`, entry 56). The rest of the model: its spread over mismatch
σ = √(8 (S_own² + S_other²)) a pin and 4·abs(S_own − S_other) for the pins' difference, S from
one switch unit's channel length moved in the extracted core; the electrode's error I·R_m and the
voltage-drop procedure's reading, in the procedure's own sign (current out of the pin); the
offset's terms; noise from each device's gm, I_D and knee at the .op; wake-up from the
sequencer's counts, chop_en's kick read from the electrode's own decay (C_s from the netlist,
shared with the gate side between runs at 5 and 50 pF from the pad), the chopping edges' steady
charges and the loop's 1/(2π f_c). CI's `model` bench makes only the runs its rows need (12.5
to 16.3 CPU-min a corner in run Y, one deck at a time); `make model-resolution` and `make model-records` add
the rest. The unit tests (`tests/test_model.py`) hold its equations to known answers and its
readers to refusing a missing or garbled run.

What it agrees with, where it was not fitted (run Z, `model/`, extracted core):

| figure | tt | slow | fast | record |
|---|---|---|---|---|
| current at 1.0 V, code 8, I(inp) / I(inn): model, pA | −0.448 / 0.540 | −0.544 / 0.665 | −0.366 / 0.596 | `resolution.md` |
| the same, whole IP, pA | −0.481 / 0.571 | −0.559 / 0.677 | −0.427 / 0.661 | `resolution.md` |
| the same, the model's own block run there, pA | −0.445 / 0.540 | −0.525 / 0.634 | −0.357 / 0.588 | `resolution.md` |
| largest fit residual over the four fit runs, pA | 0.004 | 0.005 | 0.004 | `resolution.md` |
| current at codes 0 and 15 (1.0 V) against the whole IP, worse difference, pA | 0.095 / 0.041 | 0.065 / 0.043 | 0.141 / 0.009 | `agree_current.md` |
| voltage-drop reading, model / whole IP, pA | −2.745 / −2.748 | — | — | `agree_vdrop.md` |
| noise, model / .noise, nV/√Hz | 26.1 / 25.4 | 22.6 / 21.9 | 28.8 / 28.1 | `agree_noise.md` |

Wake-up (`agree_wakeup.md`) against whole-IP runs with 20 pF from the pad at tt and slow and
35 pF at slow, which the kick runs were not fitted on: the model gives the same settling time
at 20 pF (104.8 and 114.8 µs), and 134.8 µs against 144.8 µs at 35 pF, where it is one period
early: ready then needs N_READY 17 where the model says 15. With the default count ready rises
5 µs after settling with 20 pF at slow and 25 µs before it with 35 pF (`wakeup_rc.md` holds the
model's table over R_m and C_p; it serves source time constants up to 30.6 µs at every corner).
The spread over mismatch is 3.0 pA a pin against make iin-mc's 4.4 pA (`agree_mismatch.md`: the
switches' length alone), and the offset's spread is mostly not in the model, so the error budget
(`budget.md`) takes the recorded spreads, make iin-mc's and make offset-mc's (`doc/offset_mc.md`),
and says so; both stand in `signoff/pending` (model_offset_spread). The current over 0.5–1.6 V in
0.05 V steps is `iin_vcm.md`, against the trim code `iin_trim.md`.

![Input current over common mode, the model](img/model_iin_vcm.png)
![Input current against the trim code, the model](img/model_iin_trim.png)

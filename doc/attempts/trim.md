# Trim row: attempts to choose the code (design review R20)

The trim row holds the committed code to the code that minimises the input current at 1.0 V,
27 C, typical. Its bench (`python3 benches/iin.py trim`) runs codes c-1, c and c+1 and gives a
figure only when the worse pin's current at c lies below both neighbours by more than the bench's
resolution, 0.1 pA (the iin bench with its tolerances halved moves the pin currents by at most
0.03 pA, doc/iin_tolerance.md). Three attempts were made; none finds such a minimum, so the row
stands in signoff/pending with no figure, and the untrimmed code 8 is held. All figures come from
the schematic.

## Attempt 1: the first cut's sweep (first cut, 8 um switches, first ampgen)

The 16-code sweep of the first cut (run C of its README, `make trim-sweep`) read I(inp) from
+2.03 pA at code 0 to -1.12 pA at code 15, crossing zero at code 11, which was committed, and
I(inn) from -8.6 to -18.9 pA. Both curves came from the trapezoid average of the sampled ammeter
currents of a gear run, which the trace of R18 showed to be wrong by about -20 pA at inn and +2 pA
at inp (doc/inn_trace.md). With the charge meters that replaced it, code 11 of the same circuit
reads -1.66 pA at inp and +1.67 pA at inn. The zero crossing, and so the choice of code 11, was an
artefact of the estimator.

## Attempt 2: the input core alone over the clock amplitude, three corners

`signoff sim signoff/gwalen.toml core_mech --corner tt,slow,fast` (benches/core.py, the core with
bench clocks and no loop) prints the pin currents at clock amplitudes of 1.70, 2.35 and 2.70 V,
which span the range that ampgen gives (1.61 to 2.65 V over the codes and corners):

| corner | inp at 1.70 / 2.35 / 2.70 V, pA | inn at 1.70 / 2.35 / 2.70 V, pA |
|---|---|---|
| tt | -1.14 / -1.64 / -1.92 | 0.49 / 1.02 / 1.45 |
| slow | -0.50 / -0.90 / -0.94 | 0.76 / 1.26 / 1.74 |
| fast | -1.40 / -1.95 / -2.27 | 0.49 / 1.02 / 1.28 |

At every corner both pins keep their sign and grow with the amplitude: the balanced core (equal
C_s on both inputs, equal switches) leaves no net injected charge for the amplitude to cancel,
only currents that scale with the switches' charge. No amplitude inside the range is a minimum.

## Attempt 3: the whole IP, all 16 codes (this design)

`make trim-sweep` with the four-unit switches, the new ampgen and the charge meters
(doc/trim_sweep.md): the worse pin's current rises from 0.84 pA at code 0 to 1.12 pA at code 15,
about 0.02 pA a code and never more than 0.06 pA between neighbours. The least is at code 0, an
edge of the range, and no code has both neighbours 0.1 pA above it.

## What follows

- The curve is flatter than the resolution between neighbouring codes and has no interior
  minimum at typical, and the core alone shows none at slow and fast either, so no code is
  chosen from it. Code 8, the untrimmed code of the pin table, is held: it keeps the switches'
  on-resistance mid-range (about 1.7 to 2.1 kOhm over the corners, from a DC run of the
  four-unit switch that is not kept as a bench, at the ampgen bench's amplitudes) and leaves
  the trim room to either side.
- A lower code would cut the nominal current by up to 0.16 pA and the spread over mismatch by
  about a fifth (an estimate: the switch charge scales with dV - V_T, 1.36 V at code 8 and
  1.10 V at code 0, typical), at the cost of on-resistance near its
  3 kOhm bound at fast; neither difference is resolved by the trim bench's rule.
- The row stays pending with its reason until the drawn core (whose extracted asymmetries the
  trim may have to cancel) gives a curve with a minimum.

## The sweep again on the drawn core (extracted)

The last point above asked for this: `make trim-sweep` with the input core (front) simulated from
its extracted layout (capacitance only) and the other leaves from their schematics
(doc/trim_sweep.md, this work). The worse pin (now inp, positive; inn carries the same current
with the other sign) rises from 2.52 pA at code 0 to 3.29 pA at code 15, 0.03 to 0.07 pA a code,
with no interior minimum and no change of sign. The drawing's residual asymmetries (design
failures, entry 35) add about 1.5 pA at code 8 (2.93 against 1.32 pA on the schematic) and
scale with the clock amplitude like the rest: they are not an offset that a code can cancel.
Code 0 would give 0.41 pA less than code 8 (0.4 % of the limit), at the least gate drive of
the range, where the crossings record found 0.11 V of margin over the on-resistance bound (ff
transistors with wcs passives, doc/crossings.md). Code 8 stays held; the row stays pending.

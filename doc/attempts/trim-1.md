# Trim row, attempt 1: the first cut's 16-code sweep

The trim row holds the committed code to the code that minimises the input current at 1.0 V,
27 C, typical. Its bench (`python3 benches/iin.py trim`) runs codes c-1, c and c+1 and prints
code_delta = 0 only when the worse pin's current at c lies below both neighbours by more than the
bench's resolution, 0.1 pA (design review R20; the iin bench with its tolerances halved moves the
pin currents by at most 0.03 pA, doc/iin_tolerance.md); otherwise it prints c minus the code that
reads least, measured but unresolved, or no figure when c reads least (R25). This is one of the
three attempts that the specification's lock lists for the row (R25), one record each: this one,
`trim-2.md` (the input core alone over the clock amplitude) and `trim-3.md` (the whole IP over
the 16 codes). All figures here come from the first cut's schematic.

The 16-code sweep of the first cut (run C of its README, `make trim-sweep`) read I(inp) from
+2.03 pA at code 0 to -1.12 pA at code 15, crossing zero at code 11, which was committed, and
I(inn) from -8.6 to -18.9 pA. Both curves came from the trapezoid average of the sampled ammeter
currents of a gear run, which the trace of R18 showed to be wrong by about -20 pA at inn and +2 pA
at inp (doc/inn_trace.md). With the charge meters that replaced it, code 11 of the same circuit
reads -1.66 pA at inp and +1.67 pA at inn. The zero crossing, and so the choice of code 11, was an
artefact of the estimator.

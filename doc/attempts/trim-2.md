# Trim row, attempt 2: the input core alone over the clock amplitude, three corners

The trim row holds the committed code to the code that minimises the input current at 1.0 V,
27 C, typical. Its bench (`python3 benches/iin.py trim`) runs codes c-1, c and c+1 and prints
code_delta = 0 only when the worse pin's current at c lies below both neighbours by more than the
bench's resolution, 0.1 pA (design review R20; the iin bench with its tolerances halved moves the
pin currents by at most 0.03 pA, doc/iin_tolerance.md); otherwise it prints c minus the code that
reads least, measured but unresolved, or no figure when c reads least (R25). This is one of the
three attempts that the specification's lock lists for the row (R25), one record each: `trim-1.md` (the first cut's sweep), this one, and `trim-3.md` (the whole IP over the 16 codes).
Figures from the schematic (four-unit switches, the replica ampgen).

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

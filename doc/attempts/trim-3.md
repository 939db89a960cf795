# Trim row, attempt 3: the whole IP over the 16 codes, schematic and drawn core

The trim row holds the committed code to the code that minimises the input current at 1.0 V,
27 C, typical. Its bench (`python3 benches/iin.py trim`) runs codes c-1, c and c+1 and prints
code_delta = 0 only when the worse pin's current at c lies below both neighbours by more than the
bench's resolution, 0.1 pA (design review R20; the iin bench with its tolerances halved moves the
pin currents by at most 0.03 pA, doc/iin_tolerance.md); otherwise it prints c minus the code that
reads least, measured but unresolved, or no figure when c reads least (R25). This is one of the
three attempts that the specification's lock lists for the row (R25), one record each: `trim-1.md` (the first cut's sweep), `trim-2.md` (the input core alone over the clock amplitude),
and this one.

## On the schematic

`make trim-sweep` with the four-unit switches, the new ampgen and the charge meters
(doc/trim_sweep.md): the worse pin's current rises from 0.84 pA at code 0 to 1.12 pA at code 15,
about 0.02 pA a code and never more than 0.06 pA between neighbours. The least is at code 0, an
edge of the range, and no code has both neighbours 0.1 pA above it.

## What followed on the schematic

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

## On the first drawing of the core (extracted)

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

## On the second drawing of the core (extracted; gate couplings matched, design review R36)

`make trim-sweep` on this work's drawing (doc/trim_sweep.md; gb's feed moved away from the pair's
gate runs, design failures entry 40; iin bench's meters over 217.5-257.5 us): the worse pin is inn
at every code (inp carries nearly the same current with the other sign). It reads 0.512 pA at
code 0, least at code 1 (0.503 pA, 0.009 pA below code 0 and 0.001 pA below code 2), 0.569 pA at
the held code 8 and 0.61 pA at code 15: about 0.007 pA a code on average, with steps between
neighbours of -0.02 to +0.03 pA, all under the bench's 0.1 pA resolution. Matching the gate
couplings cut the current about five-fold at every code (code 8: 2.93 -> 0.57 pA), but what is
left still grows with the switches' charge, and no amplitude in the range nulls it.

## Conclusion

No code inside the range is a minimum that the trim bench resolves, on the schematic, on the
first drawing or on this one, and the core alone shows none at slow and fast (`trim-2.md`). Code 8
is held: mid-range, it leaves room either side for the residue that silicon adds and simulation
does not show. Codes 7, 8 and 9 read 0.542, 0.569 and 0.577 pA in this sweep, so the trim bench
measures code 7 as the least of the three, by 0.027 pA, less than its resolution: it prints
code_delta = 1, measured and unresolved, and the row stands out of reach with that figure (R25).
Code 1 would give 0.066 pA less than code 8 (under 0.1 % of the limit), at a lower gate drive
where the crossings record found 0.11 V of margin over the on-resistance bound (ff transistors with
wcs passives, doc/crossings.md).

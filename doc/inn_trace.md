# Input current traced device by device (design review R18)

Written by benches/inn_trace.py, run by `make inn-trace (signoff sim signoff/gwalen.toml inn_trace --corner tt: python3 benches/inn_trace.py)`, on 2026-12-22.
Figures from the schematic netlists (corner tt, 27 C, V_cm = 1.0 V, committed trim code 11): the iin bench's deck with a 0 V ammeter and a charge meter at every terminal of chop_in, the pair and the network.

## Each pin by each estimator, pA (positive into the IP)

| run | charge meter inp | charge meter inn | trapezoid of ammeter inp | trapezoid of ammeter inn | electrode's current at inp |
|---|---|---|---|---|---|
| gear, deck tolerances, 217.5-297.5 us | -1.660 | +1.667 | +0.334 | -18.045 | -1.668 |
| gear, deck tolerances, 297.5-377.5 us | -1.662 | +1.665 | +0.332 | -18.047 | -1.670 |
| gear, tolerances halved | -1.659 | +1.667 | -0.438 | -14.418 | -1.669 |
| trap, deck tolerances | -1.660 | +1.666 | -1.660 | +1.667 | -1.660 |

The trapezoid averages are over 220-300 us (and 300-380 us); the meters and the electrode over 217.5-297.5 us (and 297.5-377.5 us), read between the chopping edges.

## Terminals that carry DC, pA (charge meters; positive from the node into the device)

| node | device terminal | gear | trap |
|---|---|---|---|
| inn | chop_in.xr3 (0) | +1.644 | +1.651 |
| inn | chop_in.xr1 (0) | +0.023 | +0.015 |
| inn | all its terminals | +1.667 | +1.666 |
| in | chop_in.xr3 (1) | -1.644 | -1.651 |
| in | chop_in.xm2 (2) | +0.859 | +0.831 |
| in | chop_in.xm4 (2) | +0.786 | +0.820 |
| in | all its terminals | +0.000 | +0.000 |
| cm | chop_in.xr1 (1) | -0.023 | -0.015 |
| cm | all its terminals | -0.000 | -0.000 |
| g1 | chop_in.xm4 (0) | -0.792 | -0.824 |
| g1 | chop_in.xm1 (0) | +0.788 | +0.818 |
| g1 | all its terminals | -0.000 | +0.000 |
| g2 | chop_in.xm2 (0) | -0.864 | -0.837 |
| g2 | chop_in.xm3 (0) | +0.859 | +0.831 |
| g2 | all its terminals | -0.000 | +0.000 |
| ip | chop_in.xr2 (1) | +1.660 | +1.660 |
| ip | chop_in.xm3 (2) | -0.866 | -0.835 |
| ip | chop_in.xm1 (2) | -0.793 | -0.824 |
| ip | all its terminals | +0.000 | -0.000 |
| inp | chop_in.xr2 (0) | -1.660 | -1.660 |
| inp | all its terminals | -1.660 | -1.660 |
| fb (network) | into fb: Rg from ref, Rf from out | -716.884, +718.551 | -713.585, +715.251 |

(n) is the terminal's place in the instance line. Terminals under 0.01 pA in both runs are left out; a node's sum leaves out its ideal wiring capacitors, which carry no DC.

## Conclusion

- The DC current at inn is +1.67 pA (into the IP) and at inp -1.66 pA: a differential current between the pins, their sum +0.007 pA to the supplies. The charge meters agree within 0.003 pA over the deck's tolerances, halved tolerances, method=trap and a second window, and the inp meter agrees with the electrode's own current within 0.010 pA.
- The -18.0 pA that the trapezoid average of the gear run's ammeter reads at inn (-19.7 pA off the meter; -14.4 pA with the tolerances halved) is an artefact of the estimator: under gear with changing steps, the capacitors' currents do not add up to their charge by the trapezoid rule. With method=trap the same average reads +1.67 pA, as its meter does.
- Path: inn to XR3 (rppd) +1.644 pA; in to the switches XM2, XM4 +1.645 pA, which hand it over g2 and g1 to XM3, XM1 and ip (-1.659 pA into the switches from ip); ip to XR2 +1.660 pA; inp. R_sense (XR1) carries +0.023 pA from inn to cm, the six wells' bulk terminals +0.015 pA in all, the pair's gates 0.009 pA (sum of magnitudes).
- Mechanism: each half period the switches hand the pair's gate capacitance from one input to the other, so the chopper acts as a switched-capacitor resistor 1/(2 f C_g) between in and ip. With C_g = 1.04 pF (.ac of the pair at the run's bias) and V(in) - V(ip) = +6.56 uV as the switches open (the loop's chopped residual at the inputs), 2 f C_g dV = +1.37 pA: 82 % of the +1.67 pA metered (the switches' own and wires' capacitance at g1, g2 is not in C_g; the rest is not traced).

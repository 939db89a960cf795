# Input current traced device by device (design review R18)

Written by benches/inn_trace.py, run by `make inn-trace (signoff sim signoff/gwalen.toml inn_trace --corner tt: python3 benches/inn_trace.py)`, on 2026-12-22.
Figures from the schematic netlists (corner tt, 27 C, V_cm = 1.0 V, committed trim code 8): the iin bench's deck with a 0 V ammeter and a charge meter at every terminal of chop_in, the pair and the network.

## Each pin by each estimator, pA (positive into the IP)

| run | charge meter inp | charge meter inn | trapezoid of ammeter inp | trapezoid of ammeter inn | electrode's current at inp |
|---|---|---|---|---|---|
| gear, deck tolerances, 217.5-297.5 us | -0.946 | +0.944 | +3.011 | -8.817 | -0.950 |
| gear, deck tolerances, 297.5-377.5 us | -0.946 | +0.944 | +3.011 | -8.817 | -0.950 |
| gear, tolerances halved | -0.943 | +0.940 | +1.219 | -7.742 | -0.948 |
| trap, deck tolerances | -0.948 | +0.948 | -0.948 | +0.948 | -0.948 |

The trapezoid averages are over 220-300 us (and 300-380 us); the meters and the electrode over 217.5-297.5 us (and 297.5-377.5 us), read between the chopping edges.

## Terminals that carry DC, pA (charge meters; positive from the node into the device)

| node | device terminal | gear | trap |
|---|---|---|---|
| inn | chop_in.xr3 (0) | +0.929 | +0.929 |
| inn | chop_in.xr1 (0) | +0.015 | +0.018 |
| inn | all its terminals | +0.944 | +0.948 |
| in | chop_in.xr3 (1) | -0.929 | -0.929 |
| in | chop_in.xm2a (2) | +0.118 | +0.115 |
| in | chop_in.xm2b (2) | +0.118 | +0.115 |
| in | chop_in.xm2c (2) | +0.118 | +0.115 |
| in | chop_in.xm2d (2) | +0.118 | +0.115 |
| in | chop_in.xm4a (2) | +0.115 | +0.118 |
| in | chop_in.xm4b (2) | +0.115 | +0.118 |
| in | chop_in.xm4c (2) | +0.115 | +0.118 |
| in | chop_in.xm4d (2) | +0.115 | +0.118 |
| in | all its terminals | -0.000 | -0.000 |
| cm | chop_in.xr1 (1) | -0.015 | -0.018 |
| cm | all its terminals | -0.000 | -0.000 |
| g1 | chop_in.xm4a (0) | -0.116 | -0.119 |
| g1 | chop_in.xm4b (0) | -0.116 | -0.119 |
| g1 | chop_in.xm4c (0) | -0.116 | -0.119 |
| g1 | chop_in.xm4d (0) | -0.116 | -0.119 |
| g1 | chop_in.xm1a (0) | +0.115 | +0.118 |
| g1 | chop_in.xm1b (0) | +0.115 | +0.118 |
| g1 | chop_in.xm1c (0) | +0.115 | +0.118 |
| g1 | chop_in.xm1d (0) | +0.115 | +0.118 |
| g1 | all its terminals | +0.000 | -0.000 |
| g2 | chop_in.xm2a (0) | -0.119 | -0.116 |
| g2 | chop_in.xm2b (0) | -0.119 | -0.116 |
| g2 | chop_in.xm2c (0) | -0.119 | -0.116 |
| g2 | chop_in.xm2d (0) | -0.119 | -0.116 |
| g2 | chop_in.xm3a (0) | +0.119 | +0.116 |
| g2 | chop_in.xm3b (0) | +0.119 | +0.116 |
| g2 | chop_in.xm3c (0) | +0.119 | +0.116 |
| g2 | chop_in.xm3d (0) | +0.119 | +0.116 |
| g2 | all its terminals | +0.000 | +0.000 |
| ip | chop_in.xr2 (1) | +0.946 | +0.948 |
| ip | chop_in.xm3d (2) | -0.119 | -0.117 |
| ip | chop_in.xm3a (2) | -0.119 | -0.117 |
| ip | chop_in.xm3b (2) | -0.119 | -0.117 |
| ip | chop_in.xm3c (2) | -0.119 | -0.117 |
| ip | chop_in.xm1a (2) | -0.116 | -0.120 |
| ip | chop_in.xm1b (2) | -0.116 | -0.120 |
| ip | chop_in.xm1c (2) | -0.116 | -0.120 |
| ip | chop_in.xm1d (2) | -0.116 | -0.120 |
| ip | all its terminals | +0.000 | +0.000 |
| inp | chop_in.xr2 (0) | -0.946 | -0.948 |
| inp | all its terminals | -0.946 | -0.948 |
| fb (network) | into fb: Rg from ref, Rf from out | -615.412, +616.356 | -614.807, +615.755 |

(n) is the terminal's place in the instance line. Terminals under 0.01 pA in both runs are left out; a node's sum leaves out its ideal wiring capacitors, which carry no DC.

## Conclusion

- The DC current at inn is +0.94 pA (into the IP) and at inp -0.95 pA: a differential current between the pins, their sum -0.001 pA to the supplies. The charge meters agree within 0.008 pA over the deck's tolerances, halved tolerances, method=trap and a second window, and the inp meter agrees with the electrode's own current within 0.005 pA.
- The -8.8 pA that the trapezoid average of the gear run's ammeter reads at inn (-9.8 pA off the meter; -7.7 pA with the tolerances halved) is an artefact of the estimator: under gear with changing steps, the capacitors' currents do not add up to their charge by the trapezoid rule. With method=trap the same average reads +0.95 pA, as its meter does.
- Path: inn to XR3 (rppd) +0.929 pA; in to the switches XM2, XM4 +0.932 pA, which hand it over g2 and g1 to XM3, XM1 and ip (-0.943 pA into the switches from ip); ip to XR2 +0.946 pA; inp. R_sense (XR1) carries +0.015 pA from inn to cm, the switches' and clamps' bulk terminals +0.011 pA in all, the pair's gates 0.005 pA (sum of magnitudes).
- Mechanism: each half period the switches hand the pair's gate capacitance from one input to the other, so the chopper acts as a switched-capacitor resistor 1/(2 f C_g) between in and ip. With C_g = 1.04 pF (.ac of the pair at the run's bias) and V(in) - V(ip) = +3.52 uV as the switches open (the loop's chopped residual at the inputs), 2 f C_g dV = +0.74 pA: 78 % of the +0.94 pA metered (the switches' own and wires' capacitance at g1, g2 is not in C_g; the rest is not traced).

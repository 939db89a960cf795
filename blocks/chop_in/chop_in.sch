v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {chop_in: capacitively coupled PMOS input chopper (Gwalen's technique).
Phase A (ca low): ga = cm - dV, S1 inp->g1 and S4 inn->g2 on. Phase B (cb low): gb low, S2 inp->g2, S3 inn->g1.
The clamps tie the higher of ga, gb to cm, so each gate swings between V_cm (off) and V_cm - dV (on),
dV ~ vamp * Cc / (Cc + 2 Cgg + Cclamp). Every n-well is cm: V_sb ~ 0 at every common mode.
No DC path on the gate side, so I(inp) = -I(inn) apart from junction leakage.} -600 -720 0 0 0.3 0.3 {}
T {why: R_on <= 2.2 kOhm at dV = 1.2 V, ss -40 C (3 kOhm budget, noise);
L minimum, since Q*R_on = L^2/mu; Q_ch ~ 13 fC at dV = 1.4 V} -600 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -400 0 0 {name=M1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {S1: inp (ip) -> g1, phase A} -360 -440 0 0 0.2 0.2 {}
C {lab_pin.sym} -420 -400 0 0 {name=l1 sig_type=std_logic lab=ga}
C {lab_pin.sym} -380 -430 0 1 {name=l2 sig_type=std_logic lab=ip}
C {lab_pin.sym} -380 -370 0 1 {name=l3 sig_type=std_logic lab=g1}
C {lab_pin.sym} -380 -400 0 1 {name=l4 sig_type=std_logic lab=cm}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -400 0 0 {name=M2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {S4: inn (in) -> g2, phase A} -160 -440 0 0 0.2 0.2 {}
C {lab_pin.sym} -220 -400 0 0 {name=l5 sig_type=std_logic lab=ga}
C {lab_pin.sym} -180 -430 0 1 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} -180 -370 0 1 {name=l7 sig_type=std_logic lab=g2}
C {lab_pin.sym} -180 -400 0 1 {name=l8 sig_type=std_logic lab=cm}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M3 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {S2: inp (ip) -> g2, phase B} 40 -440 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -400 0 0 {name=l9 sig_type=std_logic lab=gb}
C {lab_pin.sym} 20 -430 0 1 {name=l10 sig_type=std_logic lab=ip}
C {lab_pin.sym} 20 -370 0 1 {name=l11 sig_type=std_logic lab=g2}
C {lab_pin.sym} 20 -400 0 1 {name=l12 sig_type=std_logic lab=cm}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=M4 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {S3: inn (in) -> g1, phase B} 240 -440 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -400 0 0 {name=l13 sig_type=std_logic lab=gb}
C {lab_pin.sym} 220 -430 0 1 {name=l14 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 -370 0 1 {name=l15 sig_type=std_logic lab=g1}
C {lab_pin.sym} 220 -400 0 1 {name=l16 sig_type=std_logic lab=cm}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -200 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {clamp A: ga to cm while gb is low.
why: small, its gate and drain load
the coupling divider (1/8 of a switch)} -360 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} -420 -200 0 0 {name=l17 sig_type=std_logic lab=gb}
C {lab_pin.sym} -380 -230 0 1 {name=l18 sig_type=std_logic lab=cm}
C {lab_pin.sym} -380 -170 0 1 {name=l19 sig_type=std_logic lab=ga}
C {lab_pin.sym} -380 -200 0 1 {name=l20 sig_type=std_logic lab=cm}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -200 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {clamp B: gb to cm while ga is low} -160 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} -220 -200 0 0 {name=l21 sig_type=std_logic lab=ga}
C {lab_pin.sym} -180 -230 0 1 {name=l22 sig_type=std_logic lab=cm}
C {lab_pin.sym} -180 -170 0 1 {name=l23 sig_type=std_logic lab=gb}
C {lab_pin.sym} -180 -200 0 1 {name=l24 sig_type=std_logic lab=cm}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=C1 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
T {Cc A: 255 fF, top plate on ga.
why: about 6x the gate load (2 switches + clamp
~45 fF) so dV ~ 0.84 vamp} 30 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -230 0 1 {name=l25 sig_type=std_logic lab=ga}
C {lab_pin.sym} 0 -170 0 1 {name=l26 sig_type=std_logic lab=ca}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=C2 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
T {Cc B, as Cc A} 230 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -230 0 1 {name=l27 sig_type=std_logic lab=gb}
C {lab_pin.sym} 200 -170 0 1 {name=l28 sig_type=std_logic lab=cb}
C {sg13g2_pr/rhigh.sym} -400 0 0 0 {name=R1 w=0.5e-6 l=360e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
T {R_sense ~1 MOhm from inn (the node that
carries no signal current), as in the reference
design: it sets cm and carries the clamps' leakage.} -360 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} -400 -30 0 1 {name=l29 sig_type=std_logic lab=inn}
C {lab_pin.sym} -400 30 0 1 {name=l30 sig_type=std_logic lab=cm}
C {sg13g2_pr/cap_cmim.sym} -100 0 0 0 {name=C3 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
T {cm filter, 75 fF: tau ~ 75 us
holds cm through each clamp edge} -70 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 -30 0 1 {name=l31 sig_type=std_logic lab=cm}
C {lab_pin.sym} -100 30 0 1 {name=l32 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R2 w=1e-6 l=15e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
T {R_s, ~4 kOhm, and C_s, 5 pF, on each input: the switches' outer terminals see
the same impedance at every edge (C_s), whatever drives the pin (the electrode's
capacitance at inp, the feedback network's resistance at inn). Without them each
switch's channel charge splits differently at inp and inn, and about 1 nA flows
from inn to inp through the pair's gates. R_s*C_s = 20 ns >> the 1-3 ns edges.
R_s adds 8 nV/rtHz (both) to the noise floor.} 240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -30 0 1 {name=l33 sig_type=std_logic lab=inp}
C {lab_pin.sym} 200 30 0 1 {name=l34 sig_type=std_logic lab=ip}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R3 w=1e-6 l=15e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l35 sig_type=std_logic lab=inn}
C {lab_pin.sym} 400 30 0 1 {name=l36 sig_type=std_logic lab=in}
C {sg13g2_pr/cap_cmim.sym} 200 150 0 0 {name=C4 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 120 0 1 {name=l37 sig_type=std_logic lab=ip}
C {lab_pin.sym} 200 180 0 1 {name=l38 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 400 150 0 0 {name=C5 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 120 0 1 {name=l39 sig_type=std_logic lab=in}
C {lab_pin.sym} 400 180 0 1 {name=l40 sig_type=std_logic lab=vssa}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vssa}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=inp}
C {iopin.sym} -600 -560 0 0 {name=p3 lab=inn}
C {iopin.sym} -600 -540 0 0 {name=p4 lab=g1}
C {iopin.sym} -600 -520 0 0 {name=p5 lab=g2}
C {ipin.sym} -500 -600 0 0 {name=p6 lab=ca}
C {ipin.sym} -500 -580 0 0 {name=p7 lab=cb}
C {iopin.sym} -500 -560 0 0 {name=p8 lab=ga}
C {iopin.sym} -500 -540 0 0 {name=p9 lab=gb}
C {iopin.sym} -500 -520 0 0 {name=p10 lab=cm}

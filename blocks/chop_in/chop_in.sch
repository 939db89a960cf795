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
T {why: each switch is four 1 um units, 4 um in all, each unit its own device.
A switch on inp moves (Q_inp - Q_inn)/2 per edge into inn through the pair's gate node, so the pins'
spread over mismatch is set by the switches' channel charge Q = Cox W L (dV - V_T), and the kit's
3 nm of channel-length mismatch dominates it (threshold, width, clamps, caps: < 0.5 pA per sigma).
The error is Cox W (dV - V_T) dL, so W is the least that keeps R_on <= 3 kOhm (noise) from
dV = 1.45 V at every corner, and L is the minimum. Four units, interleaved inp/inn in the layout,
average four draws of dL: sigma 16 -> 3.3 pA a pin against one 8 um device (core bench).} -600 -560 0 0 0.2 0.2 {}
T {S1: inp (ip) -> g1, phase A} -360 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -400 0 0 {name=M1a l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -420 -400 0 0 {name=lm1a1 sig_type=std_logic lab=ga}
C {lab_pin.sym} -380 -430 0 1 {name=lm1a2 sig_type=std_logic lab=ip}
C {lab_pin.sym} -380 -370 0 1 {name=lm1a3 sig_type=std_logic lab=g1}
C {lab_pin.sym} -380 -400 0 1 {name=lm1a4 sig_type=std_logic lab=cm}
C {sg13g2_pr/sg13_hv_pmos.sym} -355 -400 0 0 {name=M1b l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -375 -400 0 0 {name=lm1b5 sig_type=std_logic lab=ga}
C {lab_pin.sym} -335 -430 0 1 {name=lm1b6 sig_type=std_logic lab=ip}
C {lab_pin.sym} -335 -370 0 1 {name=lm1b7 sig_type=std_logic lab=g1}
C {lab_pin.sym} -335 -400 0 1 {name=lm1b8 sig_type=std_logic lab=cm}
C {sg13g2_pr/sg13_hv_pmos.sym} -310 -400 0 0 {name=M1c l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -330 -400 0 0 {name=lm1c9 sig_type=std_logic lab=ga}
C {lab_pin.sym} -290 -430 0 1 {name=lm1c10 sig_type=std_logic lab=ip}
C {lab_pin.sym} -290 -370 0 1 {name=lm1c11 sig_type=std_logic lab=g1}
C {lab_pin.sym} -290 -400 0 1 {name=lm1c12 sig_type=std_logic lab=cm}
C {sg13g2_pr/sg13_hv_pmos.sym} -265 -400 0 0 {name=M1d l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -285 -400 0 0 {name=lm1d13 sig_type=std_logic lab=ga}
C {lab_pin.sym} -245 -430 0 1 {name=lm1d14 sig_type=std_logic lab=ip}
C {lab_pin.sym} -245 -370 0 1 {name=lm1d15 sig_type=std_logic lab=g1}
C {lab_pin.sym} -245 -400 0 1 {name=lm1d16 sig_type=std_logic lab=cm}
T {S4: inn (in) -> g2, phase A} -160 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -400 0 0 {name=M2a l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -400 0 0 {name=lm2a1 sig_type=std_logic lab=ga}
C {lab_pin.sym} -180 -430 0 1 {name=lm2a2 sig_type=std_logic lab=in}
C {lab_pin.sym} -180 -370 0 1 {name=lm2a3 sig_type=std_logic lab=g2}
C {lab_pin.sym} -180 -400 0 1 {name=lm2a4 sig_type=std_logic lab=cm}
C {sg13g2_pr/sg13_hv_pmos.sym} -155 -400 0 0 {name=M2b l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -175 -400 0 0 {name=lm2b5 sig_type=std_logic lab=ga}
C {lab_pin.sym} -135 -430 0 1 {name=lm2b6 sig_type=std_logic lab=in}
C {lab_pin.sym} -135 -370 0 1 {name=lm2b7 sig_type=std_logic lab=g2}
C {lab_pin.sym} -135 -400 0 1 {name=lm2b8 sig_type=std_logic lab=cm}
C {sg13g2_pr/sg13_hv_pmos.sym} -110 -400 0 0 {name=M2c l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -400 0 0 {name=lm2c9 sig_type=std_logic lab=ga}
C {lab_pin.sym} -90 -430 0 1 {name=lm2c10 sig_type=std_logic lab=in}
C {lab_pin.sym} -90 -370 0 1 {name=lm2c11 sig_type=std_logic lab=g2}
C {lab_pin.sym} -90 -400 0 1 {name=lm2c12 sig_type=std_logic lab=cm}
C {sg13g2_pr/sg13_hv_pmos.sym} -65 -400 0 0 {name=M2d l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -85 -400 0 0 {name=lm2d13 sig_type=std_logic lab=ga}
C {lab_pin.sym} -45 -430 0 1 {name=lm2d14 sig_type=std_logic lab=in}
C {lab_pin.sym} -45 -370 0 1 {name=lm2d15 sig_type=std_logic lab=g2}
C {lab_pin.sym} -45 -400 0 1 {name=lm2d16 sig_type=std_logic lab=cm}
T {S2: inp (ip) -> g2, phase B} 40 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M3a l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=lm3a1 sig_type=std_logic lab=gb}
C {lab_pin.sym} 20 -430 0 1 {name=lm3a2 sig_type=std_logic lab=ip}
C {lab_pin.sym} 20 -370 0 1 {name=lm3a3 sig_type=std_logic lab=g2}
C {lab_pin.sym} 20 -400 0 1 {name=lm3a4 sig_type=std_logic lab=cm}
C {sg13g2_pr/sg13_hv_pmos.sym} 45 -400 0 0 {name=M3b l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 25 -400 0 0 {name=lm3b5 sig_type=std_logic lab=gb}
C {lab_pin.sym} 65 -430 0 1 {name=lm3b6 sig_type=std_logic lab=ip}
C {lab_pin.sym} 65 -370 0 1 {name=lm3b7 sig_type=std_logic lab=g2}
C {lab_pin.sym} 65 -400 0 1 {name=lm3b8 sig_type=std_logic lab=cm}
C {sg13g2_pr/sg13_hv_pmos.sym} 90 -400 0 0 {name=M3c l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 70 -400 0 0 {name=lm3c9 sig_type=std_logic lab=gb}
C {lab_pin.sym} 110 -430 0 1 {name=lm3c10 sig_type=std_logic lab=ip}
C {lab_pin.sym} 110 -370 0 1 {name=lm3c11 sig_type=std_logic lab=g2}
C {lab_pin.sym} 110 -400 0 1 {name=lm3c12 sig_type=std_logic lab=cm}
C {sg13g2_pr/sg13_hv_pmos.sym} 135 -400 0 0 {name=M3d l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 115 -400 0 0 {name=lm3d13 sig_type=std_logic lab=gb}
C {lab_pin.sym} 155 -430 0 1 {name=lm3d14 sig_type=std_logic lab=ip}
C {lab_pin.sym} 155 -370 0 1 {name=lm3d15 sig_type=std_logic lab=g2}
C {lab_pin.sym} 155 -400 0 1 {name=lm3d16 sig_type=std_logic lab=cm}
T {S3: inn (in) -> g1, phase B} 240 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=M4a l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -400 0 0 {name=lm4a1 sig_type=std_logic lab=gb}
C {lab_pin.sym} 220 -430 0 1 {name=lm4a2 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 -370 0 1 {name=lm4a3 sig_type=std_logic lab=g1}
C {lab_pin.sym} 220 -400 0 1 {name=lm4a4 sig_type=std_logic lab=cm}
C {sg13g2_pr/sg13_hv_pmos.sym} 245 -400 0 0 {name=M4b l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 225 -400 0 0 {name=lm4b5 sig_type=std_logic lab=gb}
C {lab_pin.sym} 265 -430 0 1 {name=lm4b6 sig_type=std_logic lab=in}
C {lab_pin.sym} 265 -370 0 1 {name=lm4b7 sig_type=std_logic lab=g1}
C {lab_pin.sym} 265 -400 0 1 {name=lm4b8 sig_type=std_logic lab=cm}
C {sg13g2_pr/sg13_hv_pmos.sym} 290 -400 0 0 {name=M4c l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -400 0 0 {name=lm4c9 sig_type=std_logic lab=gb}
C {lab_pin.sym} 310 -430 0 1 {name=lm4c10 sig_type=std_logic lab=in}
C {lab_pin.sym} 310 -370 0 1 {name=lm4c11 sig_type=std_logic lab=g1}
C {lab_pin.sym} 310 -400 0 1 {name=lm4c12 sig_type=std_logic lab=cm}
C {sg13g2_pr/sg13_hv_pmos.sym} 335 -400 0 0 {name=M4d l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 315 -400 0 0 {name=lm4d13 sig_type=std_logic lab=gb}
C {lab_pin.sym} 355 -430 0 1 {name=lm4d14 sig_type=std_logic lab=in}
C {lab_pin.sym} 355 -370 0 1 {name=lm4d15 sig_type=std_logic lab=g1}
C {lab_pin.sym} 355 -400 0 1 {name=lm4d16 sig_type=std_logic lab=cm}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -200 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {clamp A: ga to cm while gb is low.
why: small, its gate and drain load
the coupling divider (one switch unit)} -360 -260 0 0 0.2 0.2 {}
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
why: about 12x the gate load (2 switches of
4 units + clamp, ~20 fF) so dV ~ 0.93 vamp} 30 -250 0 0 0.2 0.2 {}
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
R_s adds 8 nV/rtHz (both) to the noise floor. C_s is four 29 um cmim squares
(C4a-d, C5a-d): a cmim plate is drawn at most 30 um wide.} 240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -30 0 1 {name=l33 sig_type=std_logic lab=inp}
C {lab_pin.sym} 200 30 0 1 {name=l34 sig_type=std_logic lab=ip}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R3 w=1e-6 l=15e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l35 sig_type=std_logic lab=inn}
C {lab_pin.sym} 400 30 0 1 {name=l36 sig_type=std_logic lab=in}
C {sg13g2_pr/cap_cmim.sym} 200 150 0 0 {name=C4a model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 120 0 1 {name=lC4at sig_type=std_logic lab=ip}
C {lab_pin.sym} 200 180 0 1 {name=lC4ab sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 240 150 0 0 {name=C4b model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 120 0 1 {name=lC4bt sig_type=std_logic lab=ip}
C {lab_pin.sym} 240 180 0 1 {name=lC4bb sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 280 150 0 0 {name=C4c model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 280 120 0 1 {name=lC4ct sig_type=std_logic lab=ip}
C {lab_pin.sym} 280 180 0 1 {name=lC4cb sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 320 150 0 0 {name=C4d model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=lC4dt sig_type=std_logic lab=ip}
C {lab_pin.sym} 320 180 0 1 {name=lC4db sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 400 150 0 0 {name=C5a model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 120 0 1 {name=lC5at sig_type=std_logic lab=in}
C {lab_pin.sym} 400 180 0 1 {name=lC5ab sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 440 150 0 0 {name=C5b model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 440 120 0 1 {name=lC5bt sig_type=std_logic lab=in}
C {lab_pin.sym} 440 180 0 1 {name=lC5bb sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 480 150 0 0 {name=C5c model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 120 0 1 {name=lC5ct sig_type=std_logic lab=in}
C {lab_pin.sym} 480 180 0 1 {name=lC5cb sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 520 150 0 0 {name=C5d model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=lC5dt sig_type=std_logic lab=in}
C {lab_pin.sym} 520 180 0 1 {name=lC5db sig_type=std_logic lab=vssa}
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
T {Rest state (chop_en low: bias phase and shutdown), design review R15. Every node is defined by a DC
path, so the operating point is unique: MR1, MR2 tie both of the pair's gates to the filtered inn (in),
the low-impedance side (the feedback network), and MR3, MR4 tie ga, gb to cm (main switches off).
The electrode's side (inp) is left alone at rest: when the bias starts, the pair's gate charge moves
by ~0.4 pC, which on inp (1 MOhm, ~15 pF) took ~40 us to settle; on in the network takes it at once.
The first edge (phase A) then finds g1 at inn's level, within V_in of inp. The loop is open at rest
(both gates at inn), so out may rest at a rail; it recovers at the loop's bandwidth once chopping runs.
Their gate gr is cm while chopping (MR3, MR4 off with no more than dV across their oxide) and vssa at
rest, from the inverter MR5-MR7 that runs between cm and vssa. Leakage while chopping, ff 85 C: MR1,
MR2 (gate at vdda) ~2 fA; MR3, MR4 ~0.3 pA, which only circulates cm -> ga -> clamp -> cm; MR6+MR7
stacked and long: the current they draw from cm (through R_sense, from inn) is 0.17 pA at ff 85 C
with cm at 1.6 V (0.42 pA for one 4 um device).} -600 300 0 0 0.2 0.2 {}
T {MR1, MR2: 1 um / 0.45 um, the switch unit: at rest V_SG = V_cm, weakly on at 0.5 V (it only has to
charge the pair's gates within the bias phase); off while chopping, gate at vdda, V_GD <= 3.1 V.} -600 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 620 0 0 {name=MR1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -420 620 0 0 {name=lmr1g sig_type=std_logic lab=chop_en}
C {lab_pin.sym} -380 590 0 1 {name=lmr1s sig_type=std_logic lab=in}
C {lab_pin.sym} -380 650 0 1 {name=lmr1d sig_type=std_logic lab=g1}
C {lab_pin.sym} -380 620 0 1 {name=lmr1b sig_type=std_logic lab=cm}
C {sg13g2_pr/sg13_hv_pmos.sym} -250 620 0 0 {name=MR2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -270 620 0 0 {name=lmr2g sig_type=std_logic lab=chop_en}
C {lab_pin.sym} -230 590 0 1 {name=lmr2s sig_type=std_logic lab=in}
C {lab_pin.sym} -230 650 0 1 {name=lmr2d sig_type=std_logic lab=g2}
C {lab_pin.sym} -230 620 0 1 {name=lmr2b sig_type=std_logic lab=cm}
T {MR3, MR4: 0.5 um / 4 um: only define ga, gb at rest; long so that
their off current while chopping (V_SG = 0, V_SD = dV) is ~0.3 pA} -100 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 620 0 0 {name=MR3 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -120 620 0 0 {name=lmr3g sig_type=std_logic lab=gr}
C {lab_pin.sym} -80 590 0 1 {name=lmr3s sig_type=std_logic lab=cm}
C {lab_pin.sym} -80 650 0 1 {name=lmr3d sig_type=std_logic lab=ga}
C {lab_pin.sym} -80 620 0 1 {name=lmr3b sig_type=std_logic lab=cm}
C {sg13g2_pr/sg13_hv_pmos.sym} 50 620 0 0 {name=MR4 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 30 620 0 0 {name=lmr4g sig_type=std_logic lab=gr}
C {lab_pin.sym} 70 590 0 1 {name=lmr4s sig_type=std_logic lab=cm}
C {lab_pin.sym} 70 650 0 1 {name=lmr4d sig_type=std_logic lab=gb}
C {lab_pin.sym} 70 620 0 1 {name=lmr4b sig_type=std_logic lab=cm}
T {MR5-MR7: gr = cm while chopping, vssa at rest. MR5 1 um / 0.45 um (loads: two gates);
MR6, MR7 0.5 um / 5 um in series: off while chopping, 0.17 pA from cm at ff 85 C} 200 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 620 0 0 {name=MR5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 230 620 0 0 {name=lmr5g sig_type=std_logic lab=chop_en_b}
C {lab_pin.sym} 270 590 0 1 {name=lmr5s sig_type=std_logic lab=cm}
C {lab_pin.sym} 270 650 0 1 {name=lmr5d sig_type=std_logic lab=gr}
C {lab_pin.sym} 270 620 0 1 {name=lmr5b sig_type=std_logic lab=cm}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 620 0 0 {name=MR6 l=5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 620 0 0 {name=lmr6g sig_type=std_logic lab=chop_en_b}
C {lab_pin.sym} 420 590 0 1 {name=lmr6d sig_type=std_logic lab=gr}
C {lab_pin.sym} 420 650 0 1 {name=lmr6s sig_type=std_logic lab=gn}
C {lab_pin.sym} 420 620 0 1 {name=lmr6b sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 620 0 0 {name=MR7 l=5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 530 620 0 0 {name=lmr7g sig_type=std_logic lab=chop_en_b}
C {lab_pin.sym} 570 590 0 1 {name=lmr7d sig_type=std_logic lab=gn}
C {lab_pin.sym} 570 650 0 1 {name=lmr7s sig_type=std_logic lab=vssa}
C {lab_pin.sym} 570 620 0 1 {name=lmr7b sig_type=std_logic lab=vssa}
C {ipin.sym} -400 -600 0 0 {name=p11 lab=chop_en}
C {ipin.sym} -400 -580 0 0 {name=p12 lab=chop_en_b}

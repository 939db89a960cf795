v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {R_s ~4 kOhm and C_s 5 pF on each input: the switches' outer ends see the same
impedance at every edge, whatever drives the pin; without them ~1 nA flows from
inn to inp through the pair's gates. R_s C_s = 20 ns >> the 1-3 ns edges; R_s adds
8 nV/rtHz. C_s: four 29 um cmim squares (a plate is at most 30 um wide)} -800 130 0 0 0.2 0.2 {}
T {R1: R_sense ~1 MOhm from inn (no signal
current there) sets cm, takes the clamps' leakage.
C3: cm filter 75 fF, tau ~75 us} -420 230 0 0 0.2 0.2 {}
T {S1: inp (ip) -> g1, phase A} 60 -520 0 0 0.2 0.2 {}
T {S4: inn (in) -> g2, phase A} 60 -340 0 0 0.2 0.2 {}
T {S2: inp (ip) -> g2, phase B} 60 -160 0 0 0.2 0.2 {}
T {S3: inn (in) -> g1, phase B} 60 20 0 0 0.2 0.2 {}
T {Each switch: four 1 um / 0.45 um units, each its own device.
The pins' spread is set by the channel charge Cox W L (dV - V_T) and the
kit's 3 nm length mismatch: W is the least with R_on <= 3 kOhm from dV = 1.45 V
at every corner, L the minimum. Four units average four draws of dL:
sigma 16 -> 3.3 pA a pin against one 8 um device (core bench).} 60 -620 0 0 0.2 0.2 {}
T {M5, M6 clamps: the higher of ga, gb to cm; one switch unit,
since their gate and drain load the coupling divider.
C1, C2 Cc 255 fF, top plate on ga / gb: about 12x the gate
load (~20 fF), so dV ~ 0.93 vamp} 900 -600 0 0 0.2 0.2 {}
T {gr} 1200 200 0 0 0.2 0.2 {}
T {Rest state (chop_en low: bias phase and shutdown), design review R15: every node has a DC path.
MR1, MR2 (the switch unit) tie both pair gates to in, the low-impedance side, so the bias
start-up's ~0.4 pC gate charge goes to the network, not the electrode. MR3, MR4 0.5 um / 4 um
hold ga, gb at cm (off current ~0.3 pA while chopping). MR5-MR7: gr = cm while chopping, vssa at
rest; MR6, MR7 0.5 um / 5 um in series draw 0.17 pA from cm at ff 85 C.
A PMOS tie with its gate at 0 V has only V_cm of drive, too little at 0.5 V and slow: MR5 then
left gr near 0 V, MR3 drained ga in the static phase and the switches opened. So MR1, MR2 and
MR5 each have an hv NMOS of the same size in parallel (MR8-MR10), gates on the complement.} 900 460 0 0 0.2 0.2 {}
T {chop_in: capacitively coupled PMOS input chopper. Phase A (ca low): ga = cm - dV, S1 and S4 on.
Phase B (cb low): gb low, S2 and S3 on. dV ~ vamp Cc / (Cc + 2 Cgg + Cclamp). Every n-well is cm.
No DC path on the gate side, so I(inp) = -I(inn) apart from junction leakage.} -800 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -420 0 0 {name=M1a l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -420 0 0 {name=M1b l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -420 0 0 {name=M1c l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -420 0 0 {name=M1d l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -240 0 0 {name=M2a l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -240 0 0 {name=M2b l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -240 0 0 {name=M2c l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -240 0 0 {name=M2d l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -60 0 0 {name=M3a l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -60 0 0 {name=M3b l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -60 0 0 {name=M3c l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -60 0 0 {name=M3d l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 120 0 0 {name=M4a l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 120 0 0 {name=M4b l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 120 0 0 {name=M4c l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 120 0 0 {name=M4d l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -400 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -400 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 960 -310 0 0 {name=C1 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1160 -310 0 0 {name=C2 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -200 -90 0 0 {name=R1 w=0.5e-6 l=360e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -200 10 0 0 {name=C3 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -700 -380 0 0 {name=R2 w=1e-6 l=15e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -700 -80 0 0 {name=R3 w=1e-6 l=15e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -700 -290 0 0 {name=C4a model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -580 -290 0 0 {name=C4b model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -460 -290 0 0 {name=C4c model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -340 -290 0 0 {name=C4d model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -700 10 0 0 {name=C5a model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -580 10 0 0 {name=C5b model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -460 10 0 0 {name=C5c model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -340 10 0 0 {name=C5d model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {iopin.sym} -720 40 0 0 {name=p1 lab=vssa}
C {iopin.sym} -780 -420 0 0 {name=p2 lab=inp}
C {iopin.sym} -780 -120 0 0 {name=p3 lab=inn}
C {iopin.sym} 620 -360 0 0 {name=p4 lab=g1}
C {iopin.sym} 620 -180 0 0 {name=p5 lab=g2}
C {ipin.sym} 960 -250 0 0 {name=p6 lab=ca}
C {ipin.sym} 1160 -250 0 0 {name=p7 lab=cb}
C {iopin.sym} 900 -350 0 0 {name=p8 lab=ga}
C {iopin.sym} 1220 -350 0 0 {name=p9 lab=gb}
C {iopin.sym} -120 -40 0 0 {name=p10 lab=cm}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -60 0 0 {name=MR1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -60 0 0 {name=MR2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 120 0 0 {name=MR3 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 120 0 0 {name=MR4 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 160 0 0 {name=MR5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 260 0 0 {name=MR6 l=5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 360 0 0 {name=MR7 l=5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 160 0 0 {name=MR8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -60 0 0 {name=MR9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 -60 0 0 {name=MR10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -120 0 1 {name=l59 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1500 0 0 1 {name=l60 sig_type=std_logic lab=in}
C {lab_pin.sym} 1440 -60 0 0 {name=l61 sig_type=std_logic lab=chop_en_b}
C {lab_pin.sym} 1530 -60 0 1 {name=l62 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1740 -120 0 1 {name=l63 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1740 0 0 1 {name=l64 sig_type=std_logic lab=in}
C {lab_pin.sym} 1680 -60 0 0 {name=l65 sig_type=std_logic lab=chop_en_b}
C {lab_pin.sym} 1770 -60 0 1 {name=l66 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1500 100 0 1 {name=l67 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1440 160 0 0 {name=l68 sig_type=std_logic lab=chop_en}
C {lab_pin.sym} 1530 160 0 1 {name=l69 sig_type=std_logic lab=vssa}
C {ipin.sym} 890 -60 0 0 {name=p11 lab=chop_en}
C {ipin.sym} 1220 300 0 0 {name=p12 lab=chop_en_b}
C {lab_pin.sym} -300 -320 0 1 {name=l1 sig_type=std_logic lab=ip}
C {lab_pin.sym} -720 -260 0 0 {name=l2 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -320 -60 0 1 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} -200 60 0 1 {name=l4 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 -420 0 0 {name=l5 sig_type=std_logic lab=ga}
C {lab_pin.sym} 100 -420 0 1 {name=l6 sig_type=std_logic lab=cm}
C {lab_pin.sym} 180 -420 0 0 {name=l7 sig_type=std_logic lab=ga}
C {lab_pin.sym} 260 -420 0 1 {name=l8 sig_type=std_logic lab=cm}
C {lab_pin.sym} 340 -420 0 0 {name=l9 sig_type=std_logic lab=ga}
C {lab_pin.sym} 420 -420 0 1 {name=l10 sig_type=std_logic lab=cm}
C {lab_pin.sym} 500 -420 0 0 {name=l11 sig_type=std_logic lab=ga}
C {lab_pin.sym} 580 -420 0 1 {name=l12 sig_type=std_logic lab=cm}
C {lab_pin.sym} 620 -480 0 1 {name=l13 sig_type=std_logic lab=ip}
C {lab_pin.sym} 20 -240 0 0 {name=l14 sig_type=std_logic lab=ga}
C {lab_pin.sym} 100 -240 0 1 {name=l15 sig_type=std_logic lab=cm}
C {lab_pin.sym} 180 -240 0 0 {name=l16 sig_type=std_logic lab=ga}
C {lab_pin.sym} 260 -240 0 1 {name=l17 sig_type=std_logic lab=cm}
C {lab_pin.sym} 340 -240 0 0 {name=l18 sig_type=std_logic lab=ga}
C {lab_pin.sym} 420 -240 0 1 {name=l19 sig_type=std_logic lab=cm}
C {lab_pin.sym} 500 -240 0 0 {name=l20 sig_type=std_logic lab=ga}
C {lab_pin.sym} 580 -240 0 1 {name=l21 sig_type=std_logic lab=cm}
C {lab_pin.sym} 620 -300 0 1 {name=l22 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -60 0 0 {name=l23 sig_type=std_logic lab=gb}
C {lab_pin.sym} 100 -60 0 1 {name=l24 sig_type=std_logic lab=cm}
C {lab_pin.sym} 180 -60 0 0 {name=l25 sig_type=std_logic lab=gb}
C {lab_pin.sym} 260 -60 0 1 {name=l26 sig_type=std_logic lab=cm}
C {lab_pin.sym} 340 -60 0 0 {name=l27 sig_type=std_logic lab=gb}
C {lab_pin.sym} 420 -60 0 1 {name=l28 sig_type=std_logic lab=cm}
C {lab_pin.sym} 500 -60 0 0 {name=l29 sig_type=std_logic lab=gb}
C {lab_pin.sym} 580 -60 0 1 {name=l30 sig_type=std_logic lab=cm}
C {lab_pin.sym} 620 -120 0 1 {name=l31 sig_type=std_logic lab=ip}
C {lab_pin.sym} 620 0 0 1 {name=l32 sig_type=std_logic lab=g2}
C {lab_pin.sym} 20 120 0 0 {name=l33 sig_type=std_logic lab=gb}
C {lab_pin.sym} 100 120 0 1 {name=l34 sig_type=std_logic lab=cm}
C {lab_pin.sym} 180 120 0 0 {name=l35 sig_type=std_logic lab=gb}
C {lab_pin.sym} 260 120 0 1 {name=l36 sig_type=std_logic lab=cm}
C {lab_pin.sym} 340 120 0 0 {name=l37 sig_type=std_logic lab=gb}
C {lab_pin.sym} 420 120 0 1 {name=l38 sig_type=std_logic lab=cm}
C {lab_pin.sym} 500 120 0 0 {name=l39 sig_type=std_logic lab=gb}
C {lab_pin.sym} 580 120 0 1 {name=l40 sig_type=std_logic lab=cm}
C {lab_pin.sym} 620 60 0 1 {name=l41 sig_type=std_logic lab=in}
C {lab_pin.sym} 620 180 0 1 {name=l42 sig_type=std_logic lab=g1}
C {lab_pin.sym} 920 -400 0 0 {name=l43 sig_type=std_logic lab=gb}
C {lab_pin.sym} 960 -460 0 1 {name=l44 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1120 -400 0 0 {name=l45 sig_type=std_logic lab=ga}
C {lab_pin.sym} 1160 -460 0 1 {name=l46 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1100 -60 0 0 {name=l47 sig_type=std_logic lab=chop_en}
C {lab_pin.sym} 960 0 0 1 {name=l48 sig_type=std_logic lab=g1}
C {lab_pin.sym} 990 -60 0 1 {name=l49 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1140 0 0 1 {name=l50 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1170 -60 0 1 {name=l51 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1200 -120 0 1 {name=l52 sig_type=std_logic lab=in}
C {lab_pin.sym} 960 180 0 1 {name=l53 sig_type=std_logic lab=ga}
C {lab_pin.sym} 1140 180 0 1 {name=l54 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1200 60 0 1 {name=l55 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1320 100 0 1 {name=l56 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1350 260 0 1 {name=l57 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1320 420 0 1 {name=l58 sig_type=std_logic lab=vssa}
N -780 -420 -700 -420 {}
N -700 -420 -700 -410 {}
N -700 -350 -700 -320 {}
N -700 -320 -300 -320 {}
N -720 -260 -340 -260 {}
N -780 -120 -200 -120 {}
N -700 -120 -700 -110 {}
N -700 -50 -700 -20 {}
N -700 -20 -340 -20 {}
N -340 -20 -340 -60 {}
N -340 -60 -320 -60 {}
N -720 40 -340 40 {}
N -200 -60 -200 -20 {}
N -200 40 -200 60 {}
N -200 -40 -120 -40 {}
N 60 -450 60 -480 {}
N 60 -390 60 -360 {}
N 60 -420 100 -420 {}
N 220 -450 220 -480 {}
N 220 -390 220 -360 {}
N 220 -420 260 -420 {}
N 380 -450 380 -480 {}
N 380 -390 380 -360 {}
N 380 -420 420 -420 {}
N 540 -450 540 -480 {}
N 540 -390 540 -360 {}
N 540 -420 580 -420 {}
N 60 -480 620 -480 {}
N 60 -360 620 -360 {}
N 60 -270 60 -300 {}
N 60 -210 60 -180 {}
N 60 -240 100 -240 {}
N 220 -270 220 -300 {}
N 220 -210 220 -180 {}
N 220 -240 260 -240 {}
N 380 -270 380 -300 {}
N 380 -210 380 -180 {}
N 380 -240 420 -240 {}
N 540 -270 540 -300 {}
N 540 -210 540 -180 {}
N 540 -240 580 -240 {}
N 60 -300 620 -300 {}
N 60 -180 620 -180 {}
N 60 -90 60 -120 {}
N 60 -30 60 0 {}
N 60 -60 100 -60 {}
N 220 -90 220 -120 {}
N 220 -30 220 0 {}
N 220 -60 260 -60 {}
N 380 -90 380 -120 {}
N 380 -30 380 0 {}
N 380 -60 420 -60 {}
N 540 -90 540 -120 {}
N 540 -30 540 0 {}
N 540 -60 580 -60 {}
N 60 -120 620 -120 {}
N 60 0 620 0 {}
N 60 90 60 60 {}
N 60 150 60 180 {}
N 60 120 100 120 {}
N 220 90 220 60 {}
N 220 150 220 180 {}
N 220 120 260 120 {}
N 380 90 380 60 {}
N 380 150 380 180 {}
N 380 120 420 120 {}
N 540 90 540 60 {}
N 540 150 540 180 {}
N 540 120 580 120 {}
N 60 60 620 60 {}
N 60 180 620 180 {}
N 960 -430 960 -460 {}
N 960 -400 990 -400 {}
N 990 -400 990 -440 {}
N 990 -440 960 -440 {}
N 960 -370 960 -340 {}
N 960 -280 960 -250 {}
N 960 -350 900 -350 {}
N 1160 -430 1160 -460 {}
N 1160 -400 1190 -400 {}
N 1190 -400 1190 -440 {}
N 1190 -440 1160 -440 {}
N 1160 -370 1160 -340 {}
N 1160 -280 1160 -250 {}
N 1160 -350 1220 -350 {}
N 890 -60 920 -60 {}
N 960 -90 960 -120 {}
N 960 -30 960 0 {}
N 960 -60 990 -60 {}
N 1140 -90 1140 -120 {}
N 1140 -30 1140 0 {}
N 1140 -60 1170 -60 {}
N 960 -120 1200 -120 {}
N 960 90 960 60 {}
N 960 120 990 120 {}
N 990 120 990 80 {}
N 990 80 960 80 {}
N 960 150 960 180 {}
N 1140 90 1140 60 {}
N 1140 120 1170 120 {}
N 1170 120 1170 80 {}
N 1170 80 1140 80 {}
N 1140 150 1140 180 {}
N 960 60 1200 60 {}
N 920 120 920 220 {}
N 920 220 1320 220 {}
N 1100 220 1100 120 {}
N 1320 190 1320 230 {}
N 1320 290 1320 330 {}
N 1320 130 1320 100 {}
N 1320 160 1350 160 {}
N 1350 160 1350 110 {}
N 1350 110 1320 110 {}
N 1320 260 1350 260 {}
N 1320 390 1320 420 {}
N 1320 360 1350 360 {}
N 1350 360 1350 400 {}
N 1350 400 1320 400 {}
N 1280 160 1260 160 {}
N 1280 260 1260 260 {}
N 1280 360 1260 360 {}
N 1260 160 1260 360 {}
N 1220 300 1260 300 {}
N 1500 -90 1500 -120 {}
N 1500 -30 1500 0 {}
N 1440 -60 1460 -60 {}
N 1500 -60 1530 -60 {}
N 1740 -90 1740 -120 {}
N 1740 -30 1740 0 {}
N 1680 -60 1700 -60 {}
N 1740 -60 1770 -60 {}
N 1500 130 1500 100 {}
N 1440 160 1460 160 {}
N 1500 160 1530 160 {}
N 1500 190 1500 220 {}
N 1320 220 1500 220 {}

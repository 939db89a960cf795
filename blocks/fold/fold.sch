v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {fold: folded cascode with both output choppers inside the loop of the mirror (design review R1).
Sinks and NMOS cascodes sit between the input chopper and CH2, so their mismatch is chopped;
CH2 at the NMOS cascode drains (n1, n2) and CH3 at the PMOS cascode drains (m1, m2) swap the
mirror's diode side (x) and output side (o1) each phase, so the mirror's mismatch is chopped too.
Phase A (p1_b low): n1->o1, n2->x, m1->x, m2->o1.  Phase B (p2_b low): n2->o1, n1->x, m2->x, m1->o1.
CH2/CH3 are make-before-break (the clock driver overlaps p1_b and p2_b low), so no node floats.
Each branch: sink 15 uA - pair 10 uA = 5 uA through the cascodes and one mirror side.} -700 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 0 0 0 {name=M1 l=4u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sink 1, 15 uA: 3 bias units (4u/4u)
why: L = 4 um, long and at low gm for noise} -460 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -520 0 0 0 {name=l1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -480 -30 0 1 {name=l2 sig_type=std_logic lab=d1}
C {lab_pin.sym} -480 30 0 1 {name=l3 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -480 0 0 1 {name=l4 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 0 0 0 {name=M2 l=4u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sink 2, as sink 1} -160 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -220 0 0 0 {name=l5 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -180 -30 0 1 {name=l6 sig_type=std_logic lab=d2}
C {lab_pin.sym} -180 30 0 1 {name=l7 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -180 0 0 1 {name=l8 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 -150 0 0 {name=M3 l=5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS cascode 1, 5 uA
why: W/L = 4 as the bias cascode unit (4u/1u), so the
folding node sits where the bias put it; W*L = 100 um2
for matching (R1)} -460 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} -520 -150 0 0 {name=l9 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} -480 -180 0 1 {name=l10 sig_type=std_logic lab=n1}
C {lab_pin.sym} -480 -120 0 1 {name=l11 sig_type=std_logic lab=d1}
C {lab_pin.sym} -480 -150 0 1 {name=l12 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -150 0 0 {name=M4 l=5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS cascode 2, as cascode 1} -160 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} -220 -150 0 0 {name=l13 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} -180 -180 0 1 {name=l14 sig_type=std_logic lab=n2}
C {lab_pin.sym} -180 -120 0 1 {name=l15 sig_type=std_logic lab=d2}
C {lab_pin.sym} -180 -150 0 1 {name=l16 sig_type=std_logic lab=vssa}
T {CH2, PMOS switches at ~2.4 V nodes, bodies at vdda
why: 2u/0.45u: 5 uA across ~1 kOhm is 5 mV; small, so their
charge at o1 (high impedance) stays small and equal} 0 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -250 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -250 0 0 {name=l17 sig_type=std_logic lab=p1_b}
C {lab_pin.sym} 20 -280 0 1 {name=l18 sig_type=std_logic lab=o1}
C {lab_pin.sym} 20 -220 0 1 {name=l19 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 -250 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 -250 0 0 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 130 -250 0 0 {name=l21 sig_type=std_logic lab=p1_b}
C {lab_pin.sym} 170 -280 0 1 {name=l22 sig_type=std_logic lab=x}
C {lab_pin.sym} 170 -220 0 1 {name=l23 sig_type=std_logic lab=n2}
C {lab_pin.sym} 170 -250 0 1 {name=l24 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -250 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -250 0 0 {name=l25 sig_type=std_logic lab=p2_b}
C {lab_pin.sym} 320 -280 0 1 {name=l26 sig_type=std_logic lab=o1}
C {lab_pin.sym} 320 -220 0 1 {name=l27 sig_type=std_logic lab=n2}
C {lab_pin.sym} 320 -250 0 1 {name=l28 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -250 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 430 -250 0 0 {name=l29 sig_type=std_logic lab=p2_b}
C {lab_pin.sym} 470 -280 0 1 {name=l30 sig_type=std_logic lab=x}
C {lab_pin.sym} 470 -220 0 1 {name=l31 sig_type=std_logic lab=n1}
C {lab_pin.sym} 470 -250 0 1 {name=l32 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -700 0 0 {name=M9 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror top 1, 5 uA
why: the bias PMOS unit (8u/4u), so the bias's
cascode voltage vbpc fits it; long L for matching} -460 -750 0 0 0.2 0.2 {}
C {lab_pin.sym} -520 -700 0 0 {name=l33 sig_type=std_logic lab=x}
C {lab_pin.sym} -480 -730 0 1 {name=l34 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -480 -670 0 1 {name=l35 sig_type=std_logic lab=s1}
C {lab_pin.sym} -480 -700 0 1 {name=l36 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -700 0 0 {name=M10 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror top 2, as top 1} -160 -740 0 0 0.2 0.2 {}
C {lab_pin.sym} -220 -700 0 0 {name=l37 sig_type=std_logic lab=x}
C {lab_pin.sym} -180 -730 0 1 {name=l38 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -180 -670 0 1 {name=l39 sig_type=std_logic lab=s2}
C {lab_pin.sym} -180 -700 0 1 {name=l40 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -550 0 0 {name=M11 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS cascode 1: the bias cascode unit (8u/1u)} -460 -590 0 0 0.2 0.2 {}
C {lab_pin.sym} -520 -550 0 0 {name=l41 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -480 -580 0 1 {name=l42 sig_type=std_logic lab=s1}
C {lab_pin.sym} -480 -520 0 1 {name=l43 sig_type=std_logic lab=m1}
C {lab_pin.sym} -480 -550 0 1 {name=l44 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -550 0 0 {name=M12 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS cascode 2, as cascode 1} -160 -590 0 0 0.2 0.2 {}
C {lab_pin.sym} -220 -550 0 0 {name=l45 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -180 -580 0 1 {name=l46 sig_type=std_logic lab=s2}
C {lab_pin.sym} -180 -520 0 1 {name=l47 sig_type=std_logic lab=m2}
C {lab_pin.sym} -180 -550 0 1 {name=l48 sig_type=std_logic lab=vdda}
T {CH3, as CH2: swaps the mirror's diode side} 0 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -450 0 0 {name=M13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -450 0 0 {name=l49 sig_type=std_logic lab=p1_b}
C {lab_pin.sym} 20 -480 0 1 {name=l50 sig_type=std_logic lab=m1}
C {lab_pin.sym} 20 -420 0 1 {name=l51 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 -450 0 1 {name=l52 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 -450 0 0 {name=M14 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 130 -450 0 0 {name=l53 sig_type=std_logic lab=p1_b}
C {lab_pin.sym} 170 -480 0 1 {name=l54 sig_type=std_logic lab=m2}
C {lab_pin.sym} 170 -420 0 1 {name=l55 sig_type=std_logic lab=o1}
C {lab_pin.sym} 170 -450 0 1 {name=l56 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -450 0 0 {name=M15 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -450 0 0 {name=l57 sig_type=std_logic lab=p2_b}
C {lab_pin.sym} 320 -480 0 1 {name=l58 sig_type=std_logic lab=m2}
C {lab_pin.sym} 320 -420 0 1 {name=l59 sig_type=std_logic lab=x}
C {lab_pin.sym} 320 -450 0 1 {name=l60 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -450 0 0 {name=M16 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 430 -450 0 0 {name=l61 sig_type=std_logic lab=p2_b}
C {lab_pin.sym} 470 -480 0 1 {name=l62 sig_type=std_logic lab=m1}
C {lab_pin.sym} 470 -420 0 1 {name=l63 sig_type=std_logic lab=o1}
C {lab_pin.sym} 470 -450 0 1 {name=l64 sig_type=std_logic lab=vdda}
C {iopin.sym} -700 -500 0 0 {name=p1 lab=vdda}
C {iopin.sym} -700 -480 0 0 {name=p2 lab=vssa}
C {iopin.sym} -700 -460 0 0 {name=p3 lab=d1}
C {iopin.sym} -700 -440 0 0 {name=p4 lab=d2}
C {opin.sym} -700 -420 0 0 {name=p5 lab=o1}
C {ipin.sym} -700 -400 0 0 {name=p6 lab=vbn}
C {ipin.sym} -700 -380 0 0 {name=p7 lab=vbnc}
C {ipin.sym} -700 -360 0 0 {name=p8 lab=vbpc}
C {ipin.sym} -700 -340 0 0 {name=p9 lab=p1_b}
C {ipin.sym} -700 -320 0 0 {name=p10 lab=p2_b}

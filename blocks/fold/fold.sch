v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {fold: folded cascode, both output choppers inside the mirror's loop (design review R1)} 40 -940 0 0 0.3 0.3 {}
T {Sinks and NMOS cascodes sit between the input chopper and CH2, so their mismatch is chopped; CH2 at the NMOS cascode drains (n1, n2) and
CH3 at the PMOS cascode drains (m1, m2) swap the mirror's diode side (x) and output side (o1) each phase, so the mirror's mismatch is chopped too.
Phase A (p1_b low): n1->o1, n2->x, m1->x, m2->o1.  Phase B (p2_b low): n2->o1, n1->x, m2->x, m1->o1.
CH2, CH3 are make-before-break (the clock driver overlaps p1_b and p2_b low), so no node floats.
Each branch: sink 15 uA - pair 10 uA = 5 uA through the cascodes and one mirror side.} 40 -900 0 0 0.2 0.2 {}
T {mirror tops M9, M10, 5 uA: the bias PMOS unit (8u/4u), so the
bias's cascode voltage vbpc fits it; long L for matching} 260 -710 0 0 0.2 0.2 {}
T {PMOS cascodes M11, M12: the bias cascode unit (8u/1u)} 260 -610 0 0 0.2 0.2 {}
T {NMOS cascodes M3, M4, 5 uA: W/L = 4 as the bias cascode unit (4u/1u),
so the folding node sits where the bias put it; W*L = 100 um2 for matching (R1)} 260 -140 0 0 0.2 0.2 {}
T {sinks M1, M2, 15 uA: 3 bias units (4u/4u);
L = 4 um, long and at low gm for noise} 260 -40 0 0 0.2 0.2 {}
T {CH3, as CH2:
swaps the mirror's
diode side} 40 -520 0 0 0.2 0.2 {}
T {CH2: PMOS switches at
~2.4 V nodes, bodies at
vdda. 2u/0.45u: 5 uA
across ~1 kOhm is 5 mV;
small, so their charge
at o1 (high impedance)
stays small and equal} 40 -350 0 0 0.2 0.2 {}
L 2 -50 -960 1110 -960 {}
L 2 1110 -960 1110 30 {}
L 2 1110 30 -50 30 {}
L 2 -50 30 -50 -960 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -60 0 1 {name=M1 l=4u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -60 0 0 {name=M2 l=4u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -160 0 1 {name=M3 l=5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -160 0 0 {name=M4 l=5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -300 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -300 0 0 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -300 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -300 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -730 0 1 {name=M9 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -730 0 0 {name=M10 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -630 0 1 {name=M11 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -630 0 0 {name=M12 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -490 0 0 {name=M13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -490 0 0 {name=M14 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -490 0 0 {name=M15 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -490 0 0 {name=M16 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 40 -800 900 -800 {}
N 180 -730 180 -760 {}
N 180 -760 180 -800 {}
N 900 -730 900 -760 {}
N 900 -760 900 -800 {}
N 180 -60 180 -30 {}
N 180 -30 180 0 {}
N 900 -60 900 -30 {}
N 900 -30 900 0 {}
N 40 0 900 0 {}
N 180 -630 170 -630 {}
N 170 -630 170 -730 {}
N 170 -730 180 -730 {}
N 900 -630 910 -630 {}
N 910 -630 910 -730 {}
N 910 -730 900 -730 {}
N 180 -160 170 -160 {}
N 170 -160 170 -60 {}
N 170 -60 180 -60 {}
N 900 -160 910 -160 {}
N 910 -160 910 -60 {}
N 910 -60 900 -60 {}
N 180 -700 180 -660 {}
N 900 -700 900 -660 {}
N 180 -130 180 -90 {}
N 900 -130 900 -90 {}
N 180 -110 40 -110 {}
N 900 -110 1040 -110 {}
N 220 -730 860 -730 {}
N 220 -630 860 -630 {}
N 220 -160 860 -160 {}
N 220 -60 860 -60 {}
N 180 -600 180 -560 {}
N 180 -560 480 -560 {}
N 900 -600 900 -560 {}
N 900 -560 640 -560 {}
N 320 -520 320 -560 {}
N 480 -520 480 -560 {}
N 640 -520 640 -560 {}
N 800 -520 800 -560 {}
N 180 -190 180 -220 {}
N 180 -220 540 -220 {}
N 900 -190 900 -220 {}
N 900 -220 700 -220 {}
N 380 -270 380 -220 {}
N 540 -270 540 -220 {}
N 700 -270 700 -220 {}
N 860 -270 860 -220 {}
N 320 -410 860 -410 {}
N 380 -380 1040 -380 {}
N 320 -460 320 -410 {}
N 480 -460 480 -380 {}
N 640 -460 640 -380 {}
N 800 -460 800 -410 {}
N 380 -330 380 -380 {}
N 540 -330 540 -410 {}
N 700 -330 700 -380 {}
N 860 -330 860 -410 {}
N 380 -300 390 -300 {}
N 390 -300 390 -250 {}
N 390 -250 420 -250 {}
N 860 -300 870 -300 {}
N 870 -300 870 -250 {}
N 870 -250 900 -250 {}
N 700 -300 710 -300 {}
N 710 -300 710 -250 {}
N 710 -250 740 -250 {}
N 540 -300 550 -300 {}
N 550 -300 550 -250 {}
N 550 -250 580 -250 {}
N 320 -490 330 -490 {}
N 330 -490 330 -440 {}
N 330 -440 360 -440 {}
N 640 -490 650 -490 {}
N 650 -490 650 -440 {}
N 650 -440 680 -440 {}
N 800 -490 810 -490 {}
N 810 -490 810 -440 {}
N 810 -440 840 -440 {}
N 480 -490 490 -490 {}
N 490 -490 490 -440 {}
N 490 -440 520 -440 {}
C {lab_wire.sym} 540 -730 0 0 {name=l1 sig_type=std_logic lab=x}
C {lab_wire.sym} 540 -630 0 0 {name=l2 sig_type=std_logic lab=vbpc}
C {lab_wire.sym} 540 -160 0 0 {name=l3 sig_type=std_logic lab=vbnc}
C {lab_wire.sym} 540 -60 0 0 {name=l4 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 240 -560 0 0 {name=l5 sig_type=std_logic lab=m1}
C {lab_wire.sym} 860 -560 0 1 {name=l6 sig_type=std_logic lab=m2}
C {lab_wire.sym} 240 -220 0 0 {name=l7 sig_type=std_logic lab=n1}
C {lab_wire.sym} 860 -220 0 1 {name=l8 sig_type=std_logic lab=n2}
C {lab_wire.sym} 360 -410 0 0 {name=l9 sig_type=std_logic lab=x}
C {lab_pin.sym} 340 -300 0 0 {name=l10 sig_type=std_logic lab=p1_b}
C {lab_pin.sym} 420 -250 0 1 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 -300 0 0 {name=l12 sig_type=std_logic lab=p1_b}
C {lab_pin.sym} 900 -250 0 1 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 660 -300 0 0 {name=l14 sig_type=std_logic lab=p2_b}
C {lab_pin.sym} 740 -250 0 1 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 500 -300 0 0 {name=l16 sig_type=std_logic lab=p2_b}
C {lab_pin.sym} 580 -250 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 -490 0 0 {name=l18 sig_type=std_logic lab=p1_b}
C {lab_pin.sym} 360 -440 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 600 -490 0 0 {name=l20 sig_type=std_logic lab=p1_b}
C {lab_pin.sym} 680 -440 0 1 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 760 -490 0 0 {name=l22 sig_type=std_logic lab=p2_b}
C {lab_pin.sym} 840 -440 0 1 {name=l23 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 440 -490 0 0 {name=l24 sig_type=std_logic lab=p2_b}
C {lab_pin.sym} 520 -440 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {iopin.sym} 40 -800 0 1 {name=p1 lab=vdda}
C {iopin.sym} 40 0 0 1 {name=p2 lab=vssa}
C {iopin.sym} 40 -110 0 1 {name=p3 lab=d1}
C {iopin.sym} 1040 -110 0 0 {name=p4 lab=d2}
C {opin.sym} 1040 -380 0 0 {name=p5 lab=o1}
C {ipin.sym} 50 -620 0 0 {name=p6 lab=vbn}
C {ipin.sym} 50 -650 0 0 {name=p7 lab=vbnc}
C {ipin.sym} 50 -680 0 0 {name=p8 lab=vbpc}
C {ipin.sym} 50 -590 0 0 {name=p9 lab=p1_b}
C {ipin.sym} 50 -560 0 0 {name=p10 lab=p2_b}

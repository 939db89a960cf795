v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: self-biased current reference, I*R = VGS(MN1) + VGS(MN3) - VGS(MN2), distributing unit gate voltages} 60 -180 0 0 0.3 0.3 {}
T {unit PMOS 8u/4u on vbp and unit NMOS 4u/4u on vbn carry 5 uA; core branches 2.5 uA each, output branches 1.25 uA} 60 -145 0 0 0.2 0.2 {}
T {MP2: half unit (8u/4u at 5 uA): 2.5 uA diode, vbp
MP1: mirror of MP2, 2.5 uA into the diode stack} 300 -85 0 0 0.2 0.2 {}
T {MN2a-d: 4 x MN3, weaker VGS, so I*R keeps a beta term (flat over T)} 260 190 0 0 0.2 0.2 {}
T {MN3: cancels
MN2's VGS:
I*R ~ VGS(MN1)} 955 60 0 0 0.2 0.2 {}
T {MN1: half unit
(4u/4u at 5 uA):
2.5 uA diode, vbn} 935 200 0 0 0.2 0.2 {}
T {MPC: quarter unit, 1.25 uA into MNC
MNC: long weak diode: vbnc =
VGS(casc) + ~0.5 V, sink drain 0.5 V} 1010 270 0 0 0.2 0.2 {}
T {MNP: quarter unit, 1.25 uA out of MPP
MPP: long weak diode: unit V_SD
~0.4 V under a 8u/1u cascode} 1250 270 0 0 0.2 0.2 {}
T {R1-R8:
8 x 105 um rppd
~ 440 kOhm:
2.5 uA at ~1.1 V} 20 330 0 0 0.2 0.2 {}
T {start-up: MU3 arms x (high) while en
is low; CU (~100 fF) also lifts x when
vdda ramps with en already high (lower
plate on vdda: its parasitic goes to an
AC ground). x on: MU1 kicks, pulling
vbp down and pushing nt up, through
MU2 (open while en is low: no shutdown
path). Core up: MU4 pulls x to vssa,
start-up off (no static current).} 1190 740 0 0 0.2 0.2 {}
T {MS1-MS5, en low: vbp, vbpc to vdda (PMOS off), vbn, vbnc, nt to vssa (NMOS off); only leakage flows} 120 655 0 0 0.2 0.2 {}
L 2 -30 -200 1490 -200 {}
L 2 1490 -200 1490 890 {}
L 2 1490 890 -30 890 {}
L 2 -30 890 -30 -200 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -30 0 1 {name=MP2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 90 0 0 {name=MN2a l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 90 0 0 {name=MN2b l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 90 0 0 {name=MN2c l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 90 0 0 {name=MN2d l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -30 0 0 {name=MP1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 90 0 0 {name=MN3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 190 0 1 {name=MN1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 240 310 0 0 {name=R1 w=0.5e-6 l=105e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 240 390 0 0 {name=R2 w=0.5e-6 l=105e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 240 470 0 0 {name=R3 w=0.5e-6 l=105e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 240 550 0 0 {name=R4 w=0.5e-6 l=105e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 970 600 2 0 {name=R5 w=0.5e-6 l=105e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 970 520 2 0 {name=R6 w=0.5e-6 l=105e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 970 440 2 0 {name=R7 w=0.5e-6 l=105e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 970 360 2 0 {name=R8 w=0.5e-6 l=105e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -30 0 0 {name=MPC l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 190 0 0 {name=MNC l=24u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 190 0 0 {name=MNP l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -30 0 0 {name=MPP l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 780 0 0 {name=MS1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 780 0 0 {name=MS2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 780 0 0 {name=MS3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 780 0 0 {name=MS4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 780 0 0 {name=MS5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 410 0 0 {name=MU3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 560 0 0 {name=MU1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 660 0 0 {name=MU2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 650 0 0 {name=MU4 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1320 410 2 0 {name=CU model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
N 60 -100 1320 -100 {}
N 180 -30 180 -60 {}
N 180 -60 180 -100 {}
N 860 -30 860 -60 {}
N 860 -60 860 -100 {}
N 1060 -30 1060 -60 {}
N 1060 -60 1060 -100 {}
N 1320 -30 1320 -60 {}
N 1320 -60 1320 -100 {}
N 860 260 1360 260 {}
N 860 190 860 220 {}
N 860 220 860 260 {}
N 1060 190 1060 220 {}
N 1060 220 1060 260 {}
N 1320 190 1320 220 {}
N 1320 220 1320 260 {}
N 220 -30 820 -30 {}
N 180 0 180 20 {}
N 180 20 660 20 {}
N 240 20 240 -30 {}
N 240 60 240 20 {}
N 200 90 200 140 {}
N 240 120 240 170 {}
N 240 90 250 90 {}
N 250 90 250 50 {}
N 250 50 280 50 {}
N 380 60 380 20 {}
N 340 90 340 140 {}
N 380 120 380 170 {}
N 380 90 390 90 {}
N 390 90 390 50 {}
N 390 50 420 50 {}
N 520 60 520 20 {}
N 480 90 480 140 {}
N 520 120 520 170 {}
N 520 90 530 90 {}
N 530 90 530 50 {}
N 530 50 560 50 {}
N 660 60 660 20 {}
N 620 90 620 140 {}
N 660 120 660 170 {}
N 660 90 670 90 {}
N 670 90 670 50 {}
N 670 50 700 50 {}
N 200 140 780 140 {}
N 780 140 780 30 {}
N 780 30 860 30 {}
N 820 90 780 90 {}
N 860 0 860 60 {}
N 860 120 860 160 {}
N 860 140 920 140 {}
N 920 140 920 190 {}
N 920 190 900 190 {}
N 860 90 870 90 {}
N 870 90 870 50 {}
N 870 50 900 50 {}
N 240 170 660 170 {}
N 240 170 240 280 {}
N 240 340 240 360 {}
N 240 420 240 440 {}
N 240 500 240 520 {}
N 240 580 240 640 {}
N 240 640 970 640 {}
N 970 640 970 630 {}
N 970 570 990 570 {}
N 990 570 990 550 {}
N 990 550 970 550 {}
N 970 490 990 490 {}
N 990 490 990 470 {}
N 990 470 970 470 {}
N 970 410 990 410 {}
N 990 410 990 390 {}
N 990 390 970 390 {}
N 970 330 990 330 {}
N 990 330 990 260 {}
N 980 -30 1020 -30 {}
N 1060 0 1060 160 {}
N 1060 140 1000 140 {}
N 1000 140 1000 190 {}
N 1000 190 1020 190 {}
N 1060 60 1140 60 {}
N 1240 190 1280 190 {}
N 1320 0 1320 160 {}
N 1320 20 1260 20 {}
N 1260 20 1260 -30 {}
N 1260 -30 1280 -30 {}
N 1320 60 1400 60 {}
N 1080 340 1320 340 {}
N 1120 410 1120 380 {}
N 1120 380 1120 340 {}
N 1040 410 1080 410 {}
N 1320 380 1320 340 {}
N 1320 440 1320 480 {}
N 1320 480 1120 480 {}
N 1120 440 1120 620 {}
N 1040 650 1080 650 {}
N 1120 650 1120 680 {}
N 1120 680 1120 720 {}
N 1120 720 1320 720 {}
N 1120 560 1280 560 {}
N 1320 530 1320 510 {}
N 1320 560 1330 560 {}
N 1330 560 1330 530 {}
N 1330 530 1360 530 {}
N 1320 590 1320 630 {}
N 1240 660 1280 660 {}
N 1320 660 1330 660 {}
N 1330 660 1330 630 {}
N 1330 630 1360 630 {}
N 1320 690 1320 700 {}
N 1320 700 1360 700 {}
N 120 710 380 710 {}
N 660 850 1100 850 {}
N 180 780 180 750 {}
N 180 750 180 710 {}
N 100 780 140 780 {}
N 180 810 180 830 {}
N 380 780 380 750 {}
N 380 750 380 710 {}
N 300 780 340 780 {}
N 380 810 380 830 {}
N 660 780 660 810 {}
N 660 810 660 850 {}
N 580 780 620 780 {}
N 660 750 660 730 {}
N 860 780 860 810 {}
N 860 810 860 850 {}
N 780 780 820 780 {}
N 860 750 860 730 {}
N 1060 780 1060 810 {}
N 1060 810 1060 850 {}
N 980 780 1020 780 {}
N 1060 750 1060 730 {}
C {lab_wire.sym} 340 -30 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 280 50 0 1 {name=l2 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 420 50 0 1 {name=l3 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 560 50 0 1 {name=l4 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 700 50 0 1 {name=l5 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 920 140 0 1 {name=l6 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 900 50 0 1 {name=l7 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 660 170 0 1 {name=l8 sig_type=std_logic lab=ns}
C {lab_pin.sym} 980 -30 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1240 190 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1080 340 0 0 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1040 410 0 0 {name=l12 sig_type=std_logic lab=en}
C {lab_wire.sym} 1120 520 0 1 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} 1040 650 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1320 720 0 1 {name=l15 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1320 510 0 1 {name=l16 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1360 530 0 1 {name=l17 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1240 660 0 0 {name=l18 sig_type=std_logic lab=en}
C {lab_pin.sym} 1360 630 0 1 {name=l19 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1360 700 0 1 {name=l20 sig_type=std_logic lab=nt}
C {lab_pin.sym} 120 710 0 0 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1100 850 0 1 {name=l22 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 100 780 0 0 {name=l23 sig_type=std_logic lab=en}
C {lab_pin.sym} 180 830 0 1 {name=l24 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 300 780 0 0 {name=l25 sig_type=std_logic lab=en}
C {lab_pin.sym} 380 830 0 1 {name=l26 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 580 780 0 0 {name=l27 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 660 730 0 1 {name=l28 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 780 780 0 0 {name=l29 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 860 730 0 1 {name=l30 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 980 780 0 0 {name=l31 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1060 730 0 1 {name=l32 sig_type=std_logic lab=nt}
C {lab_wire.sym} 860 30 0 1 {name=l33 sig_type=std_logic lab=nt}
C {iopin.sym} 60 -100 0 1 {name=pin0 lab=vdda}
C {iopin.sym} 1360 260 0 0 {name=pin1 lab=vssa}
C {ipin.sym} 60 -50 0 0 {name=pin2 lab=en}
C {ipin.sym} 60 -20 0 0 {name=pin3 lab=en_b}
C {opin.sym} 1400 -60 0 0 {name=pin4 lab=vbp}
C {opin.sym} 1400 60 0 0 {name=pin5 lab=vbpc}
C {opin.sym} 1400 120 0 0 {name=pin6 lab=vbn}
C {opin.sym} 1140 60 0 0 {name=pin7 lab=vbnc}

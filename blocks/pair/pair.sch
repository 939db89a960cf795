v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {pair: chopped PMOS input pair with a cascoded 20 uA tail.
The n-well of the pair is its common source (tail): no body effect, and the well
follows the input common mode. CM range: V_cm + |V_GS| + tail cascode <= 2.7 V at 1.6 V, slow.} -600 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -200 0 0 {name=M1 l=2u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
T {input device 1
why: 10 uA in weak/moderate inversion gives
gm ~ 160 uS >= 150 uS (noise <= 16 nV/rtHz with
the fold); L = 2 um for matching and flicker} -260 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} -320 -200 0 0 {name=l1 sig_type=std_logic lab=g1}
C {lab_pin.sym} -280 -230 0 1 {name=l2 sig_type=std_logic lab=tail}
C {lab_pin.sym} -280 -170 0 1 {name=l3 sig_type=std_logic lab=d1}
C {lab_pin.sym} -280 -200 0 1 {name=l4 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M2 l=2u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
T {input device 2, as device 1} 40 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -200 0 0 {name=l5 sig_type=std_logic lab=g2}
C {lab_pin.sym} 20 -230 0 1 {name=l6 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -170 0 1 {name=l7 sig_type=std_logic lab=d2}
C {lab_pin.sym} 20 -200 0 1 {name=l8 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} -150 -500 0 0 {name=M3 l=4u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail source, 20 uA
why: 4 bias units (8u/4u = 5 uA each)} -110 -540 0 0 0.2 0.2 {}
C {lab_pin.sym} -170 -500 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -130 -530 0 1 {name=l10 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -130 -470 0 1 {name=l11 sig_type=std_logic lab=tc}
C {lab_pin.sym} -130 -500 0 1 {name=l12 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} -150 -380 0 0 {name=M4 l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail cascode
why: 4 cascode units (8u/1u); raises the tail's output
resistance so the common mode sets no current (CMRR)} -110 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} -170 -380 0 0 {name=l13 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -130 -410 0 1 {name=l14 sig_type=std_logic lab=tc}
C {lab_pin.sym} -130 -350 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} -130 -380 0 1 {name=l16 sig_type=std_logic lab=vdda}
C {iopin.sym} -600 -500 0 0 {name=p1 lab=vdda}
C {ipin.sym} -600 -480 0 0 {name=p2 lab=g1}
C {ipin.sym} -600 -460 0 0 {name=p3 lab=g2}
C {opin.sym} -600 -440 0 0 {name=p4 lab=d1}
C {opin.sym} -600 -420 0 0 {name=p5 lab=d2}
C {ipin.sym} -600 -400 0 0 {name=p6 lab=vbp}
C {ipin.sym} -600 -380 0 0 {name=p7 lab=vbpc}
C {iopin.sym} -600 -360 0 0 {name=p8 lab=tail}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {pair: chopped PMOS input pair, cascoded 20 uA tail} 120 -500 0 0 0.3 0.3 {}
T {tail source M3, 20 uA: 4 bias units (8u/4u, 5 uA each)} 430 -360 0 0 0.2 0.2 {}
T {tail cascode M4: 4 cascode units (8u/1u); its output
resistance keeps the tail current off the common mode (CMRR)} 430 -260 0 0 0.2 0.2 {}
T {M1, M2: input devices, 10 uA each in weak/moderate inversion:
gm ~ 160 uS >= 150 uS (noise <= 16 nV/rtHz with the fold);
L = 2 um for matching and flicker} 120 20 0 0 0.2 0.2 {}
T {n-wells on tail (their common source): no body effect,
the wells follow the input common mode.
CM range: V_cm + |V_GS| + tail cascode <= 2.7 V at 1.6 V, slow} 560 20 0 0 0.2 0.2 {}
L 2 60 -520 930 -520 {}
L 2 930 -520 930 80 {}
L 2 930 80 60 80 {}
L 2 60 80 60 -520 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=M1 l=2u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -100 0 1 {name=M2 l=2u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 310 -340 0 0 {name=M3 l=4u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 310 -240 0 0 {name=M4 l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 330 -340 330 -370 {}
N 330 -370 330 -400 {}
N 330 -400 230 -400 {}
N 330 -310 330 -270 {}
N 330 -240 340 -240 {}
N 340 -240 340 -340 {}
N 340 -340 330 -340 {}
N 230 -340 290 -340 {}
N 230 -240 290 -240 {}
N 330 -210 330 -160 {}
N 220 -160 560 -160 {}
N 220 -100 220 -130 {}
N 220 -130 220 -160 {}
N 440 -100 440 -130 {}
N 440 -130 440 -160 {}
N 120 -100 180 -100 {}
N 540 -100 480 -100 {}
N 220 -70 220 -20 {}
N 220 -20 160 -20 {}
N 440 -70 440 -20 {}
N 440 -20 500 -20 {}
C {iopin.sym} 230 -400 0 1 {name=p1 lab=vdda}
C {ipin.sym} 120 -100 0 0 {name=p2 lab=g1}
C {ipin.sym} 540 -100 0 1 {name=p3 lab=g2}
C {opin.sym} 160 -20 0 1 {name=p4 lab=d1}
C {opin.sym} 500 -20 0 0 {name=p5 lab=d2}
C {ipin.sym} 230 -340 0 0 {name=p6 lab=vbp}
C {ipin.sym} 230 -240 0 0 {name=p7 lab=vbpc}
C {iopin.sym} 560 -160 0 0 {name=p8 lab=tail}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {stage2: class-A PMOS common source, NMOS current-source load, Miller Cc with a nulling rppd} 60 -530 0 0 0.3 0.3 {}
T {M3 (off): pulls o1 to vdda when en is low, so M1 is off and out is high impedance} 120 -465 0 0 0.2 0.2 {}
T {o1 sits at the mirror's diode level
(vdda - |V_GS|), so a PMOS gate suits it} 180 -280 0 0 0.2 0.2 {}
T {driver M1, 40 uA: 8x the mirror's top device (8u/4u at 5 uA)
at the same current density, so o1 = x with no systematic offset;
gm2 ~ 1 mS puts the second pole near 15 MHz into 10 pF} 620 -330 0 0 0.2 0.2 {}
T {load M2, 40 uA: 8 bias units (4u/4u);
V_dsat ~ 0.2 V keeps out's low swing at 0.3 V} 620 -190 0 0 0.2 0.2 {}
T {M4 (off): opens the load when en is low. 16u/1u: ~0.3 kOhm
on, 12 mV at 40 uA (8u/0.45u gave a broken .ac at slow: a
fully-on short device at V_DS ~ 0, cold, misbehaves in the kit model)} 620 -100 0 0 0.2 0.2 {}
T {R1 ~1.1 kOhm ~ 1/gm2:
moves the RHP zero away} 290 -50 0 0 0.2 0.2 {}
T {C1, Miller Cc ~6 pF:
GBW = gm1/(2 pi Cc)
~ 4 MHz >= 3 MHz (wake-up);
bottom plate on out,
the low-impedance side} 770 -40 0 0 0.2 0.2 {}
T {Off (en low; en is chop_en at the opamp level: shutdown and the bias phase): M3 pulls o1 to vdda and M4 opens the load, so out is
high impedance and the feedback network holds out and inn at V_cm (design review R4). Through the bias phase this keeps out off the
rails and inn at V_cm, so the pair's gate, which rests on inn, meets inp within V_in when the static phase A connects it (R15, R16).} 60 80 0 0 0.2 0.2 {}
L 2 0 -550 1110 -550 {}
L 2 1110 -550 1110 140 {}
L 2 1110 140 0 140 {}
L 2 0 140 0 -550 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -300 0 0 {name=M1 l=4u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -170 0 0 {name=M2 l=4u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 160 -10 0 0 {name=R1 w=1e-6 l=4e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1000 20 2 0 {name=C1 model=cap_cmim w=63e-6 l=63e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -370 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -70 0 0 {name=M4 l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 120 -430 500 -430 {}
N 500 -430 500 -330 {}
N 500 -330 500 -300 {}
N 240 -430 240 -400 {}
N 240 -400 240 -370 {}
N 120 -370 200 -370 {}
N 60 -300 460 -300 {}
N 240 -340 240 -300 {}
N 160 -300 160 -40 {}
N 500 -270 500 -200 {}
N 500 -230 1040 -230 {}
N 400 -170 460 -170 {}
N 500 -140 500 -100 {}
N 500 -170 510 -170 {}
N 510 -170 510 -70 {}
N 510 -70 500 -70 {}
N 500 -70 500 -40 {}
N 500 -40 500 0 {}
N 500 0 440 0 {}
N 420 -70 460 -70 {}
N 160 20 160 50 {}
N 160 50 1000 50 {}
N 1000 -10 1000 -230 {}
C {lab_pin.sym} 420 -70 0 0 {name=l1 sig_type=std_logic lab=en}
C {iopin.sym} 120 -430 0 1 {name=p1 lab=vdda}
C {iopin.sym} 440 0 0 1 {name=p2 lab=vssa}
C {ipin.sym} 60 -300 0 0 {name=p3 lab=o1}
C {opin.sym} 1040 -230 0 0 {name=p4 lab=out}
C {ipin.sym} 400 -170 0 0 {name=p5 lab=vbn}
C {ipin.sym} 120 -370 0 0 {name=p6 lab=en}

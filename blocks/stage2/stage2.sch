v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {stage2: class-A PMOS common source (o1 sits at the mirror's diode level, vdda - |V_GS|, so a PMOS
gate suits it), NMOS current-source load, Miller Cc with a nulling rppd.
Off (en low; en is chop_en at the opamp level, so the stage is off in shutdown and through the
bias phase): M3 pulls o1 to vdda, so the driver is off, and M4 opens the load; out is then high
impedance and the feedback network holds out and inn at V_cm (design review R4). Through the bias
phase this keeps out off the rails and inn at V_cm, so the pair's gate, which rests on inn, meets
inp within V_in when the static phase A connects it (design review R15, R16).} -600 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -350 0 0 {name=M1 l=4u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {driver, 40 uA
why: 8x the mirror's top device (8u/4u at 5 uA) at the same
current density, so o1 = x with no systematic offset;
gm2 ~ 1 mS puts the second pole near 15 MHz into 10 pF} -260 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} -320 -350 0 0 {name=l1 sig_type=std_logic lab=o1}
C {lab_pin.sym} -280 -380 0 1 {name=l2 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -280 -320 0 1 {name=l3 sig_type=std_logic lab=out}
C {lab_pin.sym} -280 -350 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -150 0 0 {name=M2 l=4u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {load, 40 uA: 8 bias units (4u/4u)
why: V_dsat ~ 0.2 V keeps out's low swing at 0.3 V} -260 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} -320 -150 0 0 {name=l5 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -280 -180 0 1 {name=l6 sig_type=std_logic lab=out}
C {lab_pin.sym} -280 -120 0 1 {name=l7 sig_type=std_logic lab=ls}
C {lab_pin.sym} -280 -150 0 1 {name=l8 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 0 -350 0 0 {name=R1 w=1e-6 l=4e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
T {nulling resistor ~1.1 kOhm ~ 1/gm2:
moves the right-half-plane zero away} 30 -390 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -380 0 1 {name=l9 sig_type=std_logic lab=o1}
C {lab_pin.sym} 0 -320 0 1 {name=l10 sig_type=std_logic lab=z}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=C1 model=cap_cmim w=63e-6 l=63e-6 m=1 spiceprefix=X}
T {Miller Cc ~6 pF
why: GBW = gm1/(2 pi Cc) ~ 4 MHz >= 3 MHz (wake-up);
bottom plate on out, the low-impedance side} 30 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -230 0 1 {name=l11 sig_type=std_logic lab=z}
C {lab_pin.sym} 0 -170 0 1 {name=l12 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -500 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {off: pull-up of o1 (en low): driver off, out high-Z} -260 -540 0 0 0.2 0.2 {}
C {lab_pin.sym} -320 -500 0 0 {name=l13 sig_type=std_logic lab=en}
C {lab_pin.sym} -280 -530 0 1 {name=l14 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -280 -470 0 1 {name=l15 sig_type=std_logic lab=o1}
C {lab_pin.sym} -280 -500 0 1 {name=l16 sig_type=std_logic lab=vdda}
C {iopin.sym} -600 -500 0 0 {name=p1 lab=vdda}
C {iopin.sym} -600 -480 0 0 {name=p2 lab=vssa}
C {ipin.sym} -600 -460 0 0 {name=p3 lab=o1}
C {opin.sym} -600 -440 0 0 {name=p4 lab=out}
C {ipin.sym} -600 -420 0 0 {name=p5 lab=vbn}
C {ipin.sym} -600 -400 0 0 {name=p6 lab=en}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 0 0 0 {name=M4 l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {off: opens the load (en low). 16u/1u: ~0.3 kOhm on, 12 mV at 40 uA (8u/0.45u gave a
broken .ac at slow: a fully-on short device at V_DS ~ 0, cold, misbehaves in the kit model)} -260 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -320 0 0 0 {name=l17 sig_type=std_logic lab=en}
C {lab_pin.sym} -280 -30 0 1 {name=l18 sig_type=std_logic lab=ls}
C {lab_pin.sym} -280 30 0 1 {name=l19 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -280 0 0 1 {name=l20 sig_type=std_logic lab=vssa}

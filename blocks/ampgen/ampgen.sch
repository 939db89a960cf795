v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 1230 -1280 0 0 {name=pin0 lab=vdda}
C {iopin.sym} 1230 -1000 0 0 {name=pin1 lab=vssa}
C {ipin.sym} 1380 -940 0 0 {name=pin2 lab=en}
C {ipin.sym} 1190 -1150 0 0 {name=pin3 lab=en_b}
C {ipin.sym} 1190 -1240 0 0 {name=pin4 lab=vbp}
C {ipin.sym} 450 -1260 0 0 {name=pin5 lab=t0}
C {ipin.sym} 190 -1260 0 0 {name=pin6 lab=t0_b}
C {ipin.sym} 650 -1260 0 0 {name=pin7 lab=t1}
C {ipin.sym} 730 -1180 0 1 {name=pin8 lab=t1_b}
C {ipin.sym} 910 -1260 0 0 {name=pin9 lab=t2}
C {ipin.sym} 990 -1180 0 1 {name=pin10 lab=t2_b}
C {ipin.sym} 980 -720 0 1 {name=pin11 lab=t3}
C {ipin.sym} 980 -540 0 1 {name=pin12 lab=t3_b}
C {iopin.sym} 1350 80 0 1 {name=pin13 lab=vamp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1210 -1240 0 0 {name=MB l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1210 -1150 0 0 {name=MSB l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1210 -1050 0 0 {name=MDT l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1210 -880 0 0 {name=MR1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1210 -790 0 0 {name=MR2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1210 -700 0 0 {name=MR3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1210 -610 0 0 {name=MR4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 60 2 0 {name=RB1 w=0.5e-6 l=31e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -10 2 0 {name=RB2 w=0.5e-6 l=31e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -80 2 0 {name=RB3 w=0.5e-6 l=31e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -150 2 0 {name=RB4 w=0.5e-6 l=31e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -220 2 0 {name=RB5 w=0.5e-6 l=31e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -290 2 0 {name=RS1 w=0.5e-6 l=28.3e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -360 2 0 {name=RS2 w=0.5e-6 l=28.3e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -430 2 0 {name=RS3 w=0.5e-6 l=28.3e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -500 2 0 {name=RS4 w=0.5e-6 l=28.3e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -570 2 0 {name=RS5 w=0.5e-6 l=28.3e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -640 2 0 {name=RS6 w=0.5e-6 l=28.3e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -710 2 0 {name=RS7 w=0.5e-6 l=28.3e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -780 2 0 {name=RS8 w=0.5e-6 l=28.3e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -850 2 0 {name=RS9 w=0.5e-6 l=28.3e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -920 2 0 {name=RS10 w=0.5e-6 l=28.3e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -990 2 0 {name=RS11 w=0.5e-6 l=28.3e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -1060 2 0 {name=RS12 w=0.5e-6 l=28.3e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -1130 2 0 {name=RS13 w=0.5e-6 l=28.3e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -1200 2 0 {name=RS14 w=0.5e-6 l=28.3e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -1270 2 0 {name=RS15 w=0.5e-6 l=28.3e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 210 0 0 0 {name=MN1_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 80 0 1 {name=MP1_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 470 0 0 0 {name=MN1_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 510 80 0 1 {name=MP1_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 210 -180 0 0 {name=MN1_2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -100 0 1 {name=MP1_2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 470 -180 0 0 {name=MN1_3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 510 -100 0 1 {name=MP1_3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 210 -360 0 0 {name=MN1_4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -280 0 1 {name=MP1_4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 470 -360 0 0 {name=MN1_5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 510 -280 0 1 {name=MP1_5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 210 -540 0 0 {name=MN1_6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -460 0 1 {name=MP1_6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 470 -540 0 0 {name=MN1_7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 510 -460 0 1 {name=MP1_7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 210 -720 0 0 {name=MN1_8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -640 0 1 {name=MP1_8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 470 -720 0 0 {name=MN1_9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 510 -640 0 1 {name=MP1_9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 210 -900 0 0 {name=MN1_10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -820 0 1 {name=MP1_10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 470 -900 0 0 {name=MN1_11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 510 -820 0 1 {name=MP1_11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 210 -1080 0 0 {name=MN1_12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -1000 0 1 {name=MP1_12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 470 -1080 0 0 {name=MN1_13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 510 -1000 0 1 {name=MP1_13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 210 -1260 0 0 {name=MN1_14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -1180 0 1 {name=MP1_14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 470 -1260 0 0 {name=MN1_15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 510 -1180 0 1 {name=MP1_15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 670 0 0 0 {name=MN2_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 710 80 0 1 {name=MP2_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 670 -180 0 0 {name=MN2_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 710 -100 0 1 {name=MP2_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 670 -360 0 0 {name=MN2_2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 710 -280 0 1 {name=MP2_2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 670 -540 0 0 {name=MN2_3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 710 -460 0 1 {name=MP2_3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 670 -720 0 0 {name=MN2_4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 710 -640 0 1 {name=MP2_4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 670 -900 0 0 {name=MN2_5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 710 -820 0 1 {name=MP2_5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 670 -1080 0 0 {name=MN2_6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 710 -1000 0 1 {name=MP2_6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 670 -1260 0 0 {name=MN2_7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 710 -1180 0 1 {name=MP2_7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 930 0 0 0 {name=MN3_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 970 80 0 1 {name=MP3_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 930 -360 0 0 {name=MN3_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 970 -280 0 1 {name=MP3_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 930 -900 0 0 {name=MN3_2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 970 -820 0 1 {name=MP3_2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 930 -1260 0 0 {name=MN3_3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 970 -1180 0 1 {name=MP3_3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -540 0 1 {name=MN4_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -460 0 0 {name=MP4_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -720 0 1 {name=MN4_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -640 0 0 {name=MP4_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1210 -430 0 0 {name=MF1 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1210 -340 0 0 {name=MSF l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1210 -240 0 0 {name=MFO l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1430 -350 0 0 {name=MDA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1450 -230 0 0 {name=CR1 model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1450 -140 0 0 {name=CR2 model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1450 -50 0 0 {name=CR3 model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1450 40 0 0 {name=CR4 model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
N 0 -1240 0 -1230 {}
N 0 -1170 0 -1160 {}
N 0 -1100 0 -1090 {}
N 0 -1030 0 -1020 {}
N 0 -960 0 -950 {}
N 0 -890 0 -880 {}
N 0 -820 0 -810 {}
N 0 -750 0 -740 {}
N 0 -680 0 -670 {}
N 0 -610 0 -600 {}
N 0 -540 0 -530 {}
N 0 -470 0 -460 {}
N 0 -400 0 -390 {}
N 0 -330 0 -320 {}
N 0 -260 0 -250 {}
N 0 -190 0 -180 {}
N 0 -120 0 -110 {}
N 0 -50 0 -40 {}
N 0 20 0 30 {}
N 0 -320 30 -320 {}
C {lab_pin.sym} 30 -320 0 1 {name=l1 sig_type=std_logic lab=tp1}
N 0 -390 30 -390 {}
C {lab_pin.sym} 30 -390 0 1 {name=l2 sig_type=std_logic lab=tp2}
N 0 -460 30 -460 {}
C {lab_pin.sym} 30 -460 0 1 {name=l3 sig_type=std_logic lab=tp3}
N 0 -530 30 -530 {}
C {lab_pin.sym} 30 -530 0 1 {name=l4 sig_type=std_logic lab=tp4}
N 0 -600 30 -600 {}
C {lab_pin.sym} 30 -600 0 1 {name=l5 sig_type=std_logic lab=tp5}
N 0 -670 30 -670 {}
C {lab_pin.sym} 30 -670 0 1 {name=l6 sig_type=std_logic lab=tp6}
N 0 -740 30 -740 {}
C {lab_pin.sym} 30 -740 0 1 {name=l7 sig_type=std_logic lab=tp7}
N 0 -810 30 -810 {}
C {lab_pin.sym} 30 -810 0 1 {name=l8 sig_type=std_logic lab=tp8}
N 0 -880 30 -880 {}
C {lab_pin.sym} 30 -880 0 1 {name=l9 sig_type=std_logic lab=tp9}
N 0 -950 30 -950 {}
C {lab_pin.sym} 30 -950 0 1 {name=l10 sig_type=std_logic lab=tp10}
N 0 -1020 30 -1020 {}
C {lab_pin.sym} 30 -1020 0 1 {name=l11 sig_type=std_logic lab=tp11}
N 0 -1090 30 -1090 {}
C {lab_pin.sym} 30 -1090 0 1 {name=l12 sig_type=std_logic lab=tp12}
N 0 -1160 30 -1160 {}
C {lab_pin.sym} 30 -1160 0 1 {name=l13 sig_type=std_logic lab=tp13}
N 0 -1230 30 -1230 {}
C {lab_pin.sym} 30 -1230 0 1 {name=l14 sig_type=std_logic lab=tp14}
N 0 -1300 30 -1300 {}
C {lab_pin.sym} 30 -1300 0 1 {name=l15 sig_type=std_logic lab=tp15}
N 0 -250 30 -250 {}
C {lab_pin.sym} 30 -250 0 1 {name=l16 sig_type=std_logic lab=tp0}
N 0 90 0 110 {}
N 0 110 30 110 {}
C {lab_pin.sym} 30 110 0 1 {name=l17 sig_type=std_logic lab=d}
N 230 0 240 0 {}
N 240 0 240 -40 {}
C {lab_pin.sym} 240 -40 0 1 {name=l18 sig_type=std_logic lab=vssa}
N 230 80 220 80 {}
N 220 80 220 40 {}
C {lab_pin.sym} 220 40 0 0 {name=l19 sig_type=std_logic lab=vdda}
N 230 -30 230 -50 {}
N 230 -50 330 -50 {}
N 330 -50 330 110 {}
N 330 110 230 110 {}
N 230 30 230 50 {}
N 140 30 230 30 {}
C {lab_pin.sym} 140 30 0 0 {name=l20 sig_type=std_logic lab=tp0}
C {lab_pin.sym} 190 0 0 0 {name=l21 sig_type=std_logic lab=t0_b}
C {lab_pin.sym} 270 80 0 1 {name=l22 sig_type=std_logic lab=t0}
N 490 0 500 0 {}
N 500 0 500 -40 {}
C {lab_pin.sym} 500 -40 0 1 {name=l23 sig_type=std_logic lab=vssa}
N 490 80 480 80 {}
N 480 80 480 40 {}
C {lab_pin.sym} 480 40 0 0 {name=l24 sig_type=std_logic lab=vdda}
N 490 -30 490 -50 {}
N 490 -50 590 -50 {}
N 590 -50 590 110 {}
N 590 110 490 110 {}
N 490 30 490 50 {}
N 400 30 490 30 {}
C {lab_pin.sym} 400 30 0 0 {name=l25 sig_type=std_logic lab=tp1}
C {lab_pin.sym} 450 0 0 0 {name=l26 sig_type=std_logic lab=t0}
C {lab_pin.sym} 530 80 0 1 {name=l27 sig_type=std_logic lab=t0_b}
N 230 -180 240 -180 {}
N 240 -180 240 -220 {}
C {lab_pin.sym} 240 -220 0 1 {name=l28 sig_type=std_logic lab=vssa}
N 230 -100 220 -100 {}
N 220 -100 220 -140 {}
C {lab_pin.sym} 220 -140 0 0 {name=l29 sig_type=std_logic lab=vdda}
N 230 -210 230 -230 {}
N 230 -230 330 -230 {}
N 330 -230 330 -70 {}
N 330 -70 230 -70 {}
N 230 -150 230 -130 {}
N 140 -150 230 -150 {}
C {lab_pin.sym} 140 -150 0 0 {name=l30 sig_type=std_logic lab=tp2}
C {lab_pin.sym} 190 -180 0 0 {name=l31 sig_type=std_logic lab=t0_b}
C {lab_pin.sym} 270 -100 0 1 {name=l32 sig_type=std_logic lab=t0}
N 490 -180 500 -180 {}
N 500 -180 500 -220 {}
C {lab_pin.sym} 500 -220 0 1 {name=l33 sig_type=std_logic lab=vssa}
N 490 -100 480 -100 {}
N 480 -100 480 -140 {}
C {lab_pin.sym} 480 -140 0 0 {name=l34 sig_type=std_logic lab=vdda}
N 490 -210 490 -230 {}
N 490 -230 590 -230 {}
N 590 -230 590 -70 {}
N 590 -70 490 -70 {}
N 490 -150 490 -130 {}
N 400 -150 490 -150 {}
C {lab_pin.sym} 400 -150 0 0 {name=l35 sig_type=std_logic lab=tp3}
C {lab_pin.sym} 450 -180 0 0 {name=l36 sig_type=std_logic lab=t0}
C {lab_pin.sym} 530 -100 0 1 {name=l37 sig_type=std_logic lab=t0_b}
N 230 -360 240 -360 {}
N 240 -360 240 -400 {}
C {lab_pin.sym} 240 -400 0 1 {name=l38 sig_type=std_logic lab=vssa}
N 230 -280 220 -280 {}
N 220 -280 220 -320 {}
C {lab_pin.sym} 220 -320 0 0 {name=l39 sig_type=std_logic lab=vdda}
N 230 -390 230 -410 {}
N 230 -410 330 -410 {}
N 330 -410 330 -250 {}
N 330 -250 230 -250 {}
N 230 -330 230 -310 {}
N 140 -330 230 -330 {}
C {lab_pin.sym} 140 -330 0 0 {name=l40 sig_type=std_logic lab=tp4}
C {lab_pin.sym} 190 -360 0 0 {name=l41 sig_type=std_logic lab=t0_b}
C {lab_pin.sym} 270 -280 0 1 {name=l42 sig_type=std_logic lab=t0}
N 490 -360 500 -360 {}
N 500 -360 500 -400 {}
C {lab_pin.sym} 500 -400 0 1 {name=l43 sig_type=std_logic lab=vssa}
N 490 -280 480 -280 {}
N 480 -280 480 -320 {}
C {lab_pin.sym} 480 -320 0 0 {name=l44 sig_type=std_logic lab=vdda}
N 490 -390 490 -410 {}
N 490 -410 590 -410 {}
N 590 -410 590 -250 {}
N 590 -250 490 -250 {}
N 490 -330 490 -310 {}
N 400 -330 490 -330 {}
C {lab_pin.sym} 400 -330 0 0 {name=l45 sig_type=std_logic lab=tp5}
C {lab_pin.sym} 450 -360 0 0 {name=l46 sig_type=std_logic lab=t0}
C {lab_pin.sym} 530 -280 0 1 {name=l47 sig_type=std_logic lab=t0_b}
N 230 -540 240 -540 {}
N 240 -540 240 -580 {}
C {lab_pin.sym} 240 -580 0 1 {name=l48 sig_type=std_logic lab=vssa}
N 230 -460 220 -460 {}
N 220 -460 220 -500 {}
C {lab_pin.sym} 220 -500 0 0 {name=l49 sig_type=std_logic lab=vdda}
N 230 -570 230 -590 {}
N 230 -590 330 -590 {}
N 330 -590 330 -430 {}
N 330 -430 230 -430 {}
N 230 -510 230 -490 {}
N 140 -510 230 -510 {}
C {lab_pin.sym} 140 -510 0 0 {name=l50 sig_type=std_logic lab=tp6}
C {lab_pin.sym} 190 -540 0 0 {name=l51 sig_type=std_logic lab=t0_b}
C {lab_pin.sym} 270 -460 0 1 {name=l52 sig_type=std_logic lab=t0}
N 490 -540 500 -540 {}
N 500 -540 500 -580 {}
C {lab_pin.sym} 500 -580 0 1 {name=l53 sig_type=std_logic lab=vssa}
N 490 -460 480 -460 {}
N 480 -460 480 -500 {}
C {lab_pin.sym} 480 -500 0 0 {name=l54 sig_type=std_logic lab=vdda}
N 490 -570 490 -590 {}
N 490 -590 590 -590 {}
N 590 -590 590 -430 {}
N 590 -430 490 -430 {}
N 490 -510 490 -490 {}
N 400 -510 490 -510 {}
C {lab_pin.sym} 400 -510 0 0 {name=l55 sig_type=std_logic lab=tp7}
C {lab_pin.sym} 450 -540 0 0 {name=l56 sig_type=std_logic lab=t0}
C {lab_pin.sym} 530 -460 0 1 {name=l57 sig_type=std_logic lab=t0_b}
N 230 -720 240 -720 {}
N 240 -720 240 -760 {}
C {lab_pin.sym} 240 -760 0 1 {name=l58 sig_type=std_logic lab=vssa}
N 230 -640 220 -640 {}
N 220 -640 220 -680 {}
C {lab_pin.sym} 220 -680 0 0 {name=l59 sig_type=std_logic lab=vdda}
N 230 -750 230 -770 {}
N 230 -770 330 -770 {}
N 330 -770 330 -610 {}
N 330 -610 230 -610 {}
N 230 -690 230 -670 {}
N 140 -690 230 -690 {}
C {lab_pin.sym} 140 -690 0 0 {name=l60 sig_type=std_logic lab=tp8}
C {lab_pin.sym} 190 -720 0 0 {name=l61 sig_type=std_logic lab=t0_b}
C {lab_pin.sym} 270 -640 0 1 {name=l62 sig_type=std_logic lab=t0}
N 490 -720 500 -720 {}
N 500 -720 500 -760 {}
C {lab_pin.sym} 500 -760 0 1 {name=l63 sig_type=std_logic lab=vssa}
N 490 -640 480 -640 {}
N 480 -640 480 -680 {}
C {lab_pin.sym} 480 -680 0 0 {name=l64 sig_type=std_logic lab=vdda}
N 490 -750 490 -770 {}
N 490 -770 590 -770 {}
N 590 -770 590 -610 {}
N 590 -610 490 -610 {}
N 490 -690 490 -670 {}
N 400 -690 490 -690 {}
C {lab_pin.sym} 400 -690 0 0 {name=l65 sig_type=std_logic lab=tp9}
C {lab_pin.sym} 450 -720 0 0 {name=l66 sig_type=std_logic lab=t0}
C {lab_pin.sym} 530 -640 0 1 {name=l67 sig_type=std_logic lab=t0_b}
N 230 -900 240 -900 {}
N 240 -900 240 -940 {}
C {lab_pin.sym} 240 -940 0 1 {name=l68 sig_type=std_logic lab=vssa}
N 230 -820 220 -820 {}
N 220 -820 220 -860 {}
C {lab_pin.sym} 220 -860 0 0 {name=l69 sig_type=std_logic lab=vdda}
N 230 -930 230 -950 {}
N 230 -950 330 -950 {}
N 330 -950 330 -790 {}
N 330 -790 230 -790 {}
N 230 -870 230 -850 {}
N 140 -870 230 -870 {}
C {lab_pin.sym} 140 -870 0 0 {name=l70 sig_type=std_logic lab=tp10}
C {lab_pin.sym} 190 -900 0 0 {name=l71 sig_type=std_logic lab=t0_b}
C {lab_pin.sym} 270 -820 0 1 {name=l72 sig_type=std_logic lab=t0}
N 490 -900 500 -900 {}
N 500 -900 500 -940 {}
C {lab_pin.sym} 500 -940 0 1 {name=l73 sig_type=std_logic lab=vssa}
N 490 -820 480 -820 {}
N 480 -820 480 -860 {}
C {lab_pin.sym} 480 -860 0 0 {name=l74 sig_type=std_logic lab=vdda}
N 490 -930 490 -950 {}
N 490 -950 590 -950 {}
N 590 -950 590 -790 {}
N 590 -790 490 -790 {}
N 490 -870 490 -850 {}
N 400 -870 490 -870 {}
C {lab_pin.sym} 400 -870 0 0 {name=l75 sig_type=std_logic lab=tp11}
C {lab_pin.sym} 450 -900 0 0 {name=l76 sig_type=std_logic lab=t0}
C {lab_pin.sym} 530 -820 0 1 {name=l77 sig_type=std_logic lab=t0_b}
N 230 -1080 240 -1080 {}
N 240 -1080 240 -1120 {}
C {lab_pin.sym} 240 -1120 0 1 {name=l78 sig_type=std_logic lab=vssa}
N 230 -1000 220 -1000 {}
N 220 -1000 220 -1040 {}
C {lab_pin.sym} 220 -1040 0 0 {name=l79 sig_type=std_logic lab=vdda}
N 230 -1110 230 -1130 {}
N 230 -1130 330 -1130 {}
N 330 -1130 330 -970 {}
N 330 -970 230 -970 {}
N 230 -1050 230 -1030 {}
N 140 -1050 230 -1050 {}
C {lab_pin.sym} 140 -1050 0 0 {name=l80 sig_type=std_logic lab=tp12}
C {lab_pin.sym} 190 -1080 0 0 {name=l81 sig_type=std_logic lab=t0_b}
C {lab_pin.sym} 270 -1000 0 1 {name=l82 sig_type=std_logic lab=t0}
N 490 -1080 500 -1080 {}
N 500 -1080 500 -1120 {}
C {lab_pin.sym} 500 -1120 0 1 {name=l83 sig_type=std_logic lab=vssa}
N 490 -1000 480 -1000 {}
N 480 -1000 480 -1040 {}
C {lab_pin.sym} 480 -1040 0 0 {name=l84 sig_type=std_logic lab=vdda}
N 490 -1110 490 -1130 {}
N 490 -1130 590 -1130 {}
N 590 -1130 590 -970 {}
N 590 -970 490 -970 {}
N 490 -1050 490 -1030 {}
N 400 -1050 490 -1050 {}
C {lab_pin.sym} 400 -1050 0 0 {name=l85 sig_type=std_logic lab=tp13}
C {lab_pin.sym} 450 -1080 0 0 {name=l86 sig_type=std_logic lab=t0}
C {lab_pin.sym} 530 -1000 0 1 {name=l87 sig_type=std_logic lab=t0_b}
N 230 -1260 240 -1260 {}
N 240 -1260 240 -1300 {}
C {lab_pin.sym} 240 -1300 0 1 {name=l88 sig_type=std_logic lab=vssa}
N 230 -1180 220 -1180 {}
N 220 -1180 220 -1220 {}
C {lab_pin.sym} 220 -1220 0 0 {name=l89 sig_type=std_logic lab=vdda}
N 230 -1290 230 -1310 {}
N 230 -1310 330 -1310 {}
N 330 -1310 330 -1150 {}
N 330 -1150 230 -1150 {}
N 230 -1230 230 -1210 {}
N 140 -1230 230 -1230 {}
C {lab_pin.sym} 140 -1230 0 0 {name=l90 sig_type=std_logic lab=tp14}
C {lab_pin.sym} 270 -1180 0 1 {name=l91 sig_type=std_logic lab=t0}
N 490 -1260 500 -1260 {}
N 500 -1260 500 -1300 {}
C {lab_pin.sym} 500 -1300 0 1 {name=l92 sig_type=std_logic lab=vssa}
N 490 -1180 480 -1180 {}
N 480 -1180 480 -1220 {}
C {lab_pin.sym} 480 -1220 0 0 {name=l93 sig_type=std_logic lab=vdda}
N 490 -1290 490 -1310 {}
N 490 -1310 590 -1310 {}
N 590 -1310 590 -1150 {}
N 590 -1150 490 -1150 {}
N 490 -1230 490 -1210 {}
N 400 -1230 490 -1230 {}
C {lab_pin.sym} 400 -1230 0 0 {name=l94 sig_type=std_logic lab=tp15}
C {lab_pin.sym} 530 -1180 0 1 {name=l95 sig_type=std_logic lab=t0_b}
N 330 -50 490 -50 {}
N 330 -230 490 -230 {}
N 330 -410 490 -410 {}
N 330 -590 490 -590 {}
N 330 -770 490 -770 {}
N 330 -950 490 -950 {}
N 330 -1130 490 -1130 {}
N 330 -1310 490 -1310 {}
N 690 0 700 0 {}
N 700 0 700 -40 {}
C {lab_pin.sym} 700 -40 0 1 {name=l96 sig_type=std_logic lab=vssa}
N 690 80 680 80 {}
N 680 80 680 40 {}
C {lab_pin.sym} 680 40 0 0 {name=l97 sig_type=std_logic lab=vdda}
N 690 -30 690 -50 {}
N 690 -50 790 -50 {}
N 790 -50 790 110 {}
N 790 110 690 110 {}
N 690 30 690 50 {}
N 590 30 690 30 {}
C {lab_pin.sym} 650 0 0 0 {name=l98 sig_type=std_logic lab=t1_b}
C {lab_pin.sym} 730 80 0 1 {name=l99 sig_type=std_logic lab=t1}
N 690 -180 700 -180 {}
N 700 -180 700 -220 {}
C {lab_pin.sym} 700 -220 0 1 {name=l100 sig_type=std_logic lab=vssa}
N 690 -100 680 -100 {}
N 680 -100 680 -140 {}
C {lab_pin.sym} 680 -140 0 0 {name=l101 sig_type=std_logic lab=vdda}
N 690 -210 690 -230 {}
N 690 -230 790 -230 {}
N 790 -230 790 -70 {}
N 790 -70 690 -70 {}
N 690 -150 690 -130 {}
N 590 -150 690 -150 {}
C {lab_pin.sym} 650 -180 0 0 {name=l102 sig_type=std_logic lab=t1}
C {lab_pin.sym} 730 -100 0 1 {name=l103 sig_type=std_logic lab=t1_b}
N 690 -360 700 -360 {}
N 700 -360 700 -400 {}
C {lab_pin.sym} 700 -400 0 1 {name=l104 sig_type=std_logic lab=vssa}
N 690 -280 680 -280 {}
N 680 -280 680 -320 {}
C {lab_pin.sym} 680 -320 0 0 {name=l105 sig_type=std_logic lab=vdda}
N 690 -390 690 -410 {}
N 690 -410 790 -410 {}
N 790 -410 790 -250 {}
N 790 -250 690 -250 {}
N 690 -330 690 -310 {}
N 590 -330 690 -330 {}
C {lab_pin.sym} 650 -360 0 0 {name=l106 sig_type=std_logic lab=t1_b}
C {lab_pin.sym} 730 -280 0 1 {name=l107 sig_type=std_logic lab=t1}
N 690 -540 700 -540 {}
N 700 -540 700 -580 {}
C {lab_pin.sym} 700 -580 0 1 {name=l108 sig_type=std_logic lab=vssa}
N 690 -460 680 -460 {}
N 680 -460 680 -500 {}
C {lab_pin.sym} 680 -500 0 0 {name=l109 sig_type=std_logic lab=vdda}
N 690 -570 690 -590 {}
N 690 -590 790 -590 {}
N 790 -590 790 -430 {}
N 790 -430 690 -430 {}
N 690 -510 690 -490 {}
N 590 -510 690 -510 {}
C {lab_pin.sym} 650 -540 0 0 {name=l110 sig_type=std_logic lab=t1}
C {lab_pin.sym} 730 -460 0 1 {name=l111 sig_type=std_logic lab=t1_b}
N 690 -720 700 -720 {}
N 700 -720 700 -760 {}
C {lab_pin.sym} 700 -760 0 1 {name=l112 sig_type=std_logic lab=vssa}
N 690 -640 680 -640 {}
N 680 -640 680 -680 {}
C {lab_pin.sym} 680 -680 0 0 {name=l113 sig_type=std_logic lab=vdda}
N 690 -750 690 -770 {}
N 690 -770 790 -770 {}
N 790 -770 790 -610 {}
N 790 -610 690 -610 {}
N 690 -690 690 -670 {}
N 590 -690 690 -690 {}
C {lab_pin.sym} 650 -720 0 0 {name=l114 sig_type=std_logic lab=t1_b}
C {lab_pin.sym} 730 -640 0 1 {name=l115 sig_type=std_logic lab=t1}
N 690 -900 700 -900 {}
N 700 -900 700 -940 {}
C {lab_pin.sym} 700 -940 0 1 {name=l116 sig_type=std_logic lab=vssa}
N 690 -820 680 -820 {}
N 680 -820 680 -860 {}
C {lab_pin.sym} 680 -860 0 0 {name=l117 sig_type=std_logic lab=vdda}
N 690 -930 690 -950 {}
N 690 -950 790 -950 {}
N 790 -950 790 -790 {}
N 790 -790 690 -790 {}
N 690 -870 690 -850 {}
N 590 -870 690 -870 {}
C {lab_pin.sym} 650 -900 0 0 {name=l118 sig_type=std_logic lab=t1}
C {lab_pin.sym} 730 -820 0 1 {name=l119 sig_type=std_logic lab=t1_b}
N 690 -1080 700 -1080 {}
N 700 -1080 700 -1120 {}
C {lab_pin.sym} 700 -1120 0 1 {name=l120 sig_type=std_logic lab=vssa}
N 690 -1000 680 -1000 {}
N 680 -1000 680 -1040 {}
C {lab_pin.sym} 680 -1040 0 0 {name=l121 sig_type=std_logic lab=vdda}
N 690 -1110 690 -1130 {}
N 690 -1130 790 -1130 {}
N 790 -1130 790 -970 {}
N 790 -970 690 -970 {}
N 690 -1050 690 -1030 {}
N 590 -1050 690 -1050 {}
C {lab_pin.sym} 650 -1080 0 0 {name=l122 sig_type=std_logic lab=t1_b}
C {lab_pin.sym} 730 -1000 0 1 {name=l123 sig_type=std_logic lab=t1}
N 690 -1260 700 -1260 {}
N 700 -1260 700 -1300 {}
C {lab_pin.sym} 700 -1300 0 1 {name=l124 sig_type=std_logic lab=vssa}
N 690 -1180 680 -1180 {}
N 680 -1180 680 -1220 {}
C {lab_pin.sym} 680 -1220 0 0 {name=l125 sig_type=std_logic lab=vdda}
N 690 -1290 690 -1310 {}
N 690 -1310 790 -1310 {}
N 790 -1310 790 -1150 {}
N 790 -1150 690 -1150 {}
N 690 -1230 690 -1210 {}
N 590 -1230 690 -1230 {}
N 790 -50 790 -70 {}
N 790 -410 790 -430 {}
N 790 -770 790 -790 {}
N 790 -1130 790 -1150 {}
N 950 0 960 0 {}
N 960 0 960 -40 {}
C {lab_pin.sym} 960 -40 0 1 {name=l126 sig_type=std_logic lab=vssa}
N 950 80 940 80 {}
N 940 80 940 40 {}
C {lab_pin.sym} 940 40 0 0 {name=l127 sig_type=std_logic lab=vdda}
N 950 -30 950 -50 {}
N 950 -50 1050 -50 {}
N 1050 -50 1050 110 {}
N 1050 110 950 110 {}
N 950 30 950 50 {}
N 790 30 950 30 {}
C {lab_pin.sym} 910 0 0 0 {name=l128 sig_type=std_logic lab=t2_b}
C {lab_pin.sym} 990 80 0 1 {name=l129 sig_type=std_logic lab=t2}
N 950 -360 960 -360 {}
N 960 -360 960 -400 {}
C {lab_pin.sym} 960 -400 0 1 {name=l130 sig_type=std_logic lab=vssa}
N 950 -280 940 -280 {}
N 940 -280 940 -320 {}
C {lab_pin.sym} 940 -320 0 0 {name=l131 sig_type=std_logic lab=vdda}
N 950 -390 950 -410 {}
N 950 -410 1050 -410 {}
N 1050 -410 1050 -250 {}
N 1050 -250 950 -250 {}
N 950 -330 950 -310 {}
N 790 -330 950 -330 {}
C {lab_pin.sym} 910 -360 0 0 {name=l132 sig_type=std_logic lab=t2}
C {lab_pin.sym} 990 -280 0 1 {name=l133 sig_type=std_logic lab=t2_b}
N 950 -900 960 -900 {}
N 960 -900 960 -940 {}
C {lab_pin.sym} 960 -940 0 1 {name=l134 sig_type=std_logic lab=vssa}
N 950 -820 940 -820 {}
N 940 -820 940 -860 {}
C {lab_pin.sym} 940 -860 0 0 {name=l135 sig_type=std_logic lab=vdda}
N 950 -930 950 -950 {}
N 950 -950 1050 -950 {}
N 1050 -950 1050 -790 {}
N 1050 -790 950 -790 {}
N 950 -870 950 -850 {}
N 790 -870 950 -870 {}
C {lab_pin.sym} 910 -900 0 0 {name=l136 sig_type=std_logic lab=t2_b}
C {lab_pin.sym} 990 -820 0 1 {name=l137 sig_type=std_logic lab=t2}
N 950 -1260 960 -1260 {}
N 960 -1260 960 -1300 {}
C {lab_pin.sym} 960 -1300 0 1 {name=l138 sig_type=std_logic lab=vssa}
N 950 -1180 940 -1180 {}
N 940 -1180 940 -1220 {}
C {lab_pin.sym} 940 -1220 0 0 {name=l139 sig_type=std_logic lab=vdda}
N 950 -1290 950 -1310 {}
N 950 -1310 1050 -1310 {}
N 1050 -1310 1050 -1150 {}
N 1050 -1150 950 -1150 {}
N 950 -1230 950 -1210 {}
N 790 -1230 950 -1230 {}
N 1050 -50 1050 -250 {}
N 1050 -410 1050 -510 {}
N 1050 -1150 1050 -950 {}
N 1050 -790 1050 -690 {}
N 940 -540 930 -540 {}
N 930 -540 930 -580 {}
C {lab_pin.sym} 930 -580 0 0 {name=l140 sig_type=std_logic lab=vssa}
N 940 -460 950 -460 {}
N 950 -460 950 -500 {}
C {lab_pin.sym} 950 -500 0 1 {name=l141 sig_type=std_logic lab=vdda}
N 940 -570 940 -590 {}
N 940 -590 840 -590 {}
N 840 -590 840 -430 {}
N 840 -430 940 -430 {}
N 940 -510 940 -490 {}
N 1050 -510 940 -510 {}
C {lab_pin.sym} 900 -460 0 0 {name=l142 sig_type=std_logic lab=t3}
N 940 -720 930 -720 {}
N 930 -720 930 -760 {}
C {lab_pin.sym} 930 -760 0 0 {name=l143 sig_type=std_logic lab=vssa}
N 940 -640 950 -640 {}
N 950 -640 950 -680 {}
C {lab_pin.sym} 950 -680 0 1 {name=l144 sig_type=std_logic lab=vdda}
N 940 -750 940 -770 {}
N 940 -770 840 -770 {}
N 840 -770 840 -610 {}
N 840 -610 940 -610 {}
N 940 -690 940 -670 {}
N 1050 -690 940 -690 {}
C {lab_pin.sym} 900 -640 0 0 {name=l145 sig_type=std_logic lab=t3_b}
N 840 -590 840 -610 {}
C {lab_pin.sym} 840 -600 0 0 {name=l146 sig_type=std_logic lab=g}
N 1230 -1240 1230 -1270 {}
N 1230 -1270 1230 -1280 {}
N 1230 -1210 1230 -1180 {}
N 1230 -1150 1240 -1150 {}
N 1240 -1150 1240 -1190 {}
C {lab_pin.sym} 1240 -1190 0 1 {name=l147 sig_type=std_logic lab=vdda}
N 1230 -1120 1230 -1080 {}
N 1230 -1100 1270 -1100 {}
C {lab_pin.sym} 1270 -1100 0 1 {name=l148 sig_type=std_logic lab=tp15}
C {lab_pin.sym} 1190 -1050 0 0 {name=l149 sig_type=std_logic lab=en_b}
N 1230 -1050 1230 -1020 {}
N 1230 -1020 1230 -1000 {}
N 1230 -880 1230 -910 {}
N 1230 -910 1230 -920 {}
N 1230 -920 1320 -920 {}
N 1190 -880 1170 -880 {}
N 1230 -850 1230 -840 {}
N 1230 -840 1170 -840 {}
N 1230 -790 1230 -820 {}
N 1230 -820 1230 -830 {}
N 1230 -830 1320 -830 {}
N 1190 -790 1170 -790 {}
N 1230 -760 1230 -750 {}
N 1230 -750 1170 -750 {}
N 1230 -700 1230 -730 {}
N 1230 -730 1230 -740 {}
N 1230 -740 1320 -740 {}
N 1190 -700 1170 -700 {}
N 1230 -670 1230 -660 {}
N 1230 -660 1170 -660 {}
N 1230 -610 1230 -640 {}
N 1230 -640 1230 -650 {}
N 1230 -650 1320 -650 {}
N 1190 -610 1170 -610 {}
N 1230 -580 1230 -570 {}
N 1230 -570 1170 -570 {}
N 1320 -920 1320 -650 {}
C {lab_pin.sym} 1320 -920 0 1 {name=l150 sig_type=std_logic lab=d}
N 1170 -880 1170 -560 {}
C {lab_pin.sym} 1170 -560 0 0 {name=l151 sig_type=std_logic lab=vssa}
N 1230 -430 1230 -460 {}
N 1230 -460 1230 -470 {}
C {lab_pin.sym} 1230 -470 0 1 {name=l152 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1190 -430 0 0 {name=l153 sig_type=std_logic lab=vbp}
N 1230 -400 1230 -370 {}
N 1230 -340 1240 -340 {}
N 1240 -340 1240 -380 {}
C {lab_pin.sym} 1240 -380 0 1 {name=l154 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1190 -340 0 0 {name=l155 sig_type=std_logic lab=en_b}
N 1230 -310 1230 -270 {}
N 1230 -240 1230 -270 {}
C {lab_pin.sym} 1190 -240 0 0 {name=l156 sig_type=std_logic lab=g}
N 1230 -210 1230 -190 {}
C {lab_pin.sym} 1230 -190 0 1 {name=l157 sig_type=std_logic lab=vssa}
N 1230 -290 1350 -290 {}
N 1450 -350 1450 -320 {}
C {lab_pin.sym} 1410 -350 0 0 {name=l158 sig_type=std_logic lab=en_b}
N 1450 -380 1450 -390 {}
N 1450 -390 1350 -390 {}
N 1450 -320 1450 -310 {}
N 1450 -310 1540 -310 {}
N 1450 -260 1450 -270 {}
N 1450 -270 1350 -270 {}
N 1450 -200 1450 -190 {}
N 1450 -190 1540 -190 {}
N 1450 -170 1450 -180 {}
N 1450 -180 1350 -180 {}
N 1450 -110 1450 -100 {}
N 1450 -100 1540 -100 {}
N 1450 -80 1450 -90 {}
N 1450 -90 1350 -90 {}
N 1450 -20 1450 -10 {}
N 1450 -10 1540 -10 {}
N 1450 10 1450 0 {}
N 1450 0 1350 0 {}
N 1450 70 1450 80 {}
N 1450 80 1540 80 {}
N 1350 -390 1350 80 {}
N 1540 -310 1540 100 {}
C {lab_pin.sym} 1540 100 0 1 {name=l159 sig_type=std_logic lab=vssa}
T {ampgen: vamp = |VGS(MFO)| + |VGS(MR)| + I*R(tap), I = 2.5 uA; t3..t0 pick one of 16 equal string taps} -680 -1400 0 0 0.4 0.4 {}
T {string: rppd 0.5u wide, as the bias resistor (I*R tracks it)} -680 -1355 0 0 0.3 0.3 {}
T {RB1-RB5 base, 5 x 31u from d to tp0 (77 kOhm): code 0 >= 1.56 V at fast
RS1-RS15 steps, 15 x 28.3u (14.5 kOhm, ~36 mV a code): code 15 <= vdda - 0.3 V at slow} -680 150 0 0 0.2 0.2 {}
T {tap mux: binary tree of hv transmission gates, t0 at the taps, t3 next to g} 140 -1355 0 0 0.3 0.3 {}
T {every switch 1u/0.45u, the switch unit (as MR and MFO); a low bit passes the lower input
each gate: NMOS above PMOS, sources joined at the input, drains on the output bus} 140 150 0 0 0.2 0.2 {}
T {feed, replica and follower} 1150 -1355 0 0 0.3 0.3 {}
T {MB 4u/4u: twin of the bias's 4u/4u diode, half a
unit: 2.5 uA into the string and the replica} 1320 -1290 0 0 0.2 0.2 {}
T {MSB 4u/0.45u: en low, feed off} 1320 -1160 0 0 0.2 0.2 {}
T {MDT 1u/0.45u: en low, string to vssa} 1320 -1060 0 0 0.2 0.2 {}
T {en low: the feeds open (MSB, MSF), the string
top and vamp go to vssa (d, the taps and g
follow through the string); only leakage
flows. en itself is not used here.} 1320 -1010 0 0 0.2 0.2 {}
T {MR1-MR4: replica of one input switch,
four 1u/0.45u units, n-well on the source,
a diode at the foot of the string:
0.63 uA/um, near V_T} 1340 -880 0 0 0.2 0.2 {}
T {MF1 8u/4u: a unit, 5 uA follower bias,
  saturated to vamp = vdda - 0.3 V at slow
MSF 8u/0.45u: en low, off; wide: ~5 mV
  of headroom
MFO 1u/0.45u: the follower, a switch unit,
  n-well on the source; 5 uA/um, its |VGS|
  spreads +-0.10 V
MDA 1u/0.45u: en low, vamp to vssa
CR1-CR4 52u x 52u (4 x 4 pF): 0.6 pC
  per edge, droop < 50 mV} 1340 -580 0 0 0.2 0.2 {}
T {tracking: |VGS(MR)| and |VGS(MFO)| (about +-0.23 V at slow/fast);
I*R follows the bias's own I*R_rppd (about +-5 %)} 1040 150 0 0 0.2 0.2 {}

v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -200 0 1 {name=pin0 lab=vdda}
C {iopin.sym} 0 60 0 1 {name=pin1 lab=vssa}
C {ipin.sym} 20 0 0 0 {name=pin2 lab=in}
C {ipin.sym} 480 0 0 1 {name=pin3 lab=in_b}
C {opin.sym} 740 -70 0 0 {name=pin4 lab=out}
C {opin.sym} 980 -70 0 0 {name=pin5 lab=out_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 0 0 0 {name=M1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 1 {name=M2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -140 0 1 {name=M3 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -140 0 0 {name=M4 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -140 0 0 {name=M5 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 0 0 0 {name=M6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -140 0 0 {name=M7 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M8 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 0 -200 980 -200 {}
N 0 60 980 60 {}
N 100 0 100 30 {}
N 100 30 100 60 {}
N 400 0 400 30 {}
N 400 30 400 60 {}
N 100 -140 100 -170 {}
N 100 -170 100 -200 {}
N 400 -140 400 -170 {}
N 400 -170 400 -200 {}
N 680 -140 680 -170 {}
N 680 -170 680 -200 {}
N 680 0 680 30 {}
N 680 30 680 60 {}
N 920 -140 920 -170 {}
N 920 -170 920 -200 {}
N 920 0 920 30 {}
N 920 30 920 60 {}
N 100 -110 100 -30 {}
N 400 -110 400 -30 {}
N 360 -140 320 -140 {}
N 320 -140 320 -80 {}
N 320 -80 100 -80 {}
N 140 -140 180 -140 {}
N 180 -140 180 -60 {}
N 180 -60 400 -60 {}
C {lab_pin.sym} 100 -80 0 0 {name=l1 sig_type=std_logic lab=n1}
C {lab_pin.sym} 400 -60 0 1 {name=l2 sig_type=std_logic lab=n2}
N 60 0 20 0 {}
N 440 0 480 0 {}
N 640 -140 640 0 {}
N 600 -70 640 -70 {}
C {lab_pin.sym} 600 -70 0 0 {name=l3 sig_type=std_logic lab=n1}
N 680 -110 680 -30 {}
N 680 -70 740 -70 {}
N 880 -140 880 0 {}
N 840 -70 880 -70 {}
C {lab_pin.sym} 840 -70 0 0 {name=l4 sig_type=std_logic lab=n2}
N 920 -110 920 -30 {}
N 920 -70 980 -70 {}
T {lshift: vddd to vdda level shifter} 0 -440 0 0 0.4 0.4 {}
T {cross-coupled shifter} 0 -350 0 0 0.3 0.3 {}
T {M3, M4 0.5u/2u: long and narrow, weak against M1;
off once latched, so no static current} 0 -300 0 0 0.2 0.2 {}
T {M1, M2 4u/0.45u: at vddd 1.08 V each sinks 3.9x what M3
sources at ss, -40 C, vdda 3.6 V (R7 asks >= 2)} 0 90 0 0 0.2 0.2 {}
T {output inverters} 620 -350 0 0 0.3 0.3 {}
T {M5, M7 1.5u/0.45u: weaker than M6, so the threshold sits low;
out rises in 3.4 ns (tt), 6.5 ns (slow) into 0.3 pF} 620 -300 0 0 0.2 0.2 {}
T {M6, M8 4u/0.45u: low threshold, out falls early on the slow
rise of n1: rise/fall skew < 0.5 ns} 620 90 0 0 0.2 0.2 {}

v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkdrv: two-phase chopper clock driver.
RC delay lines time ca, cb (break-before-make
by the line's delay G, last stage on vamp) and
p1, p2 (at G/4, non-overlapping by ~1.6 ns).} 40 60 0 0 0.3 0.3 {}
T {Delay lines a (from ck) and b (from ck_b): a buffer, so the RC sees a sharp edge,
then three pairs of rppd into a 200 fF cmim (11.5 um square), read by a small
inverter (0.5 um / 0.45 um: little crowbar on the slow ramp). rppd 0.5 um wide:
91 um = 47 kOhm, tau1 = 9.4 ns; 182 um = 2 tau1. A pair's rise and fall delays
are equal. Taps a1, b1 = G/4; a2, b2 = 3G/4; a3, b3 = G.} 40 200 0 0 0.2 0.2 {}
T {sel_b = !(chop_en & b1): phase B asked for G/4
after ck rises; sel its inverse} 1020 80 0 0 0.2 0.2 {}
T {ca (phase A, active low) = chop_en & ck_b & a3; cb = chop_en & ck & b3.
NAND3 with chop_en (static) at the bottom of the stack, the fast input at
the output; a buffer; the last inverter on vamp, 3u PMOS: ca rises in
~1.5 ns at vamp 1.4 V into 200 fF (limit 20 ns).} 2150 450 0 0 0.2 0.2 {}
T {p1, p2 (and p1_b, p2_b for the output choppers CH2, CH3):
a NOR pair with delayed cross-feedback switches both at b1,
inside the ca/cb gap. The feedback inverters are long
(0.5 um / 2 um) and set the gap, ~1.5 ns. An overlap would
bridge o1 and the mirror's diode node (gain error -0.57 %).
Output buffers 2u / 1u drive 100 fF each.} 2400 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 380 0 1 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 460 0 1 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 330 550 0 0 {name=R3 w=0.5e-6 l=91e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 270 620 0 0 {name=C4 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 580 0 1 {name=M5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 660 0 1 {name=M6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 330 750 0 0 {name=R7 w=0.5e-6 l=91e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 270 820 0 0 {name=C8 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 780 0 1 {name=M9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 860 0 1 {name=M10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 330 950 0 0 {name=R11 w=0.5e-6 l=182e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 270 1020 0 0 {name=C12 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 980 0 1 {name=M13 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 1060 0 1 {name=M14 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 330 1150 0 0 {name=R15 w=0.5e-6 l=182e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 270 1220 0 0 {name=C16 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 1180 0 1 {name=M17 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 1260 0 1 {name=M18 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 330 1350 0 0 {name=R19 w=0.5e-6 l=91e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 270 1420 0 0 {name=C20 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 1380 0 1 {name=M21 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 1460 0 1 {name=M22 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 330 1550 0 0 {name=R23 w=0.5e-6 l=91e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 270 1620 0 0 {name=C24 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 1580 0 1 {name=M25 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 1660 0 1 {name=M26 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 480 0 0 {name=M27 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 560 0 0 {name=M28 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1130 650 0 1 {name=R29 w=0.5e-6 l=91e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1190 720 0 0 {name=C30 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 680 0 0 {name=M31 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 760 0 0 {name=M32 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1130 850 0 1 {name=R33 w=0.5e-6 l=91e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1190 920 0 0 {name=C34 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 880 0 0 {name=M35 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 960 0 0 {name=M36 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1130 1050 0 1 {name=R37 w=0.5e-6 l=182e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1190 1120 0 0 {name=C38 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 1080 0 0 {name=M39 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 1160 0 0 {name=M40 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1130 1250 0 1 {name=R41 w=0.5e-6 l=182e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1190 1320 0 0 {name=C42 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 1280 0 0 {name=M43 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 1360 0 0 {name=M44 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1130 1450 0 1 {name=R45 w=0.5e-6 l=91e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1190 1520 0 0 {name=C46 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 1480 0 0 {name=M47 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 1560 0 0 {name=M48 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1130 1650 0 1 {name=R49 w=0.5e-6 l=91e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1190 1720 0 0 {name=C50 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 1680 0 0 {name=M51 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 1760 0 0 {name=M52 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1610 250 0 0 {name=M53 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1610 330 0 0 {name=M54 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1610 410 0 0 {name=M55 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1910 140 0 0 {name=M56 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 140 0 0 {name=M57 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1610 140 0 0 {name=M58 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1810 270 0 0 {name=M59 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1810 350 0 0 {name=M60 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1970 270 0 0 {name=M61 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1970 350 0 0 {name=M62 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1610 710 0 0 {name=M63 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1610 790 0 0 {name=M64 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1610 870 0 0 {name=M65 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1910 600 0 0 {name=M66 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 600 0 0 {name=M67 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1610 600 0 0 {name=M68 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1810 730 0 0 {name=M69 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1810 810 0 0 {name=M70 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1970 730 0 0 {name=M71 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1970 810 0 0 {name=M72 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 610 210 0 0 {name=M73 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 610 290 0 0 {name=M74 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 100 0 0 {name=M75 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 610 100 0 0 {name=M76 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 890 110 0 0 {name=M77 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 890 190 0 0 {name=M78 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1610 1040 0 0 {name=M79 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1610 1120 0 0 {name=M80 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1610 1220 0 0 {name=M81 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 1220 0 0 {name=M82 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1930 1010 0 0 {name=M83 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1930 1090 0 0 {name=M84 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2070 1010 0 0 {name=M85 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2070 1090 0 0 {name=M86 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1610 1480 0 0 {name=M87 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1610 1560 0 0 {name=M88 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1610 1660 0 0 {name=M89 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 1660 0 0 {name=M90 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1930 1450 0 0 {name=M91 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1930 1530 0 0 {name=M92 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2070 1450 0 0 {name=M93 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2070 1530 0 0 {name=M94 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1930 1240 0 0 {name=M95 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1930 1320 0 0 {name=M96 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1240 0 0 {name=M97 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 1320 0 0 {name=M98 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2230 1240 0 0 {name=M99 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2230 1320 0 0 {name=M100 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1930 1680 0 0 {name=M101 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1930 1760 0 0 {name=M102 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1680 0 0 {name=M103 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 1760 0 0 {name=M104 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2230 1680 0 0 {name=M105 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2230 1760 0 0 {name=M106 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {iopin.sym} 2800 240 0 0 {name=pin0 lab=vdda}
C {iopin.sym} 2800 280 0 0 {name=pin1 lab=vssa}
C {iopin.sym} 2800 320 0 0 {name=pin2 lab=vamp}
C {ipin.sym} 330 380 2 0 {name=pin3 lab=ck}
C {ipin.sym} 1130 480 0 0 {name=pin4 lab=ck_b}
C {ipin.sym} 2800 360 0 0 {name=pin5 lab=chop_en}
C {ipin.sym} 2800 400 0 0 {name=pin6 lab=chop_en_b}
C {opin.sym} 2070 310 0 0 {name=pin7 lab=ca}
C {opin.sym} 2070 770 0 0 {name=pin8 lab=cb}
C {opin.sym} 2800 440 0 0 {name=pin9 lab=p1}
C {opin.sym} 2310 1280 0 0 {name=pin10 lab=p1_b}
C {opin.sym} 2800 480 0 0 {name=pin11 lab=p2}
C {opin.sym} 2310 1720 0 0 {name=pin12 lab=p2_b}
C {lab_pin.sym} 270 490 0 1 {name=l0 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 120 350 0 0 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 270 690 0 1 {name=l2 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 120 550 0 0 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 270 890 0 1 {name=l4 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 120 750 0 0 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 40 820 0 0 {name=l6 sig_type=std_logic lab=a1}
C {lab_pin.sym} 270 1090 0 1 {name=l7 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 120 950 0 0 {name=l8 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 270 1290 0 1 {name=l9 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 120 1150 0 0 {name=l10 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 40 1220 0 0 {name=l11 sig_type=std_logic lab=a2}
C {lab_pin.sym} 270 1490 0 1 {name=l12 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 120 1350 0 0 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 270 1690 0 1 {name=l14 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 120 1550 0 0 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 40 1620 0 0 {name=l16 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1190 590 0 0 {name=l17 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1340 450 0 1 {name=l18 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1190 790 0 0 {name=l19 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1340 650 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1190 990 0 0 {name=l21 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1340 850 0 1 {name=l22 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1420 920 0 1 {name=l23 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1190 1190 0 0 {name=l24 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1340 1050 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1190 1390 0 0 {name=l26 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1340 1250 0 1 {name=l27 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1420 1320 0 1 {name=l28 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1190 1590 0 0 {name=l29 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1340 1450 0 1 {name=l30 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1190 1790 0 0 {name=l31 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1340 1650 0 1 {name=l32 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1420 1720 0 1 {name=l33 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1590 140 0 0 {name=l34 sig_type=std_logic lab=chop_en}
C {lab_pin.sym} 1740 140 0 0 {name=l35 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1890 140 0 0 {name=l36 sig_type=std_logic lab=ck_b}
C {lab_pin.sym} 1630 90 0 0 {name=l37 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1590 250 0 0 {name=l38 sig_type=std_logic lab=ck_b}
C {lab_pin.sym} 1590 330 0 0 {name=l39 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1590 410 0 0 {name=l40 sig_type=std_logic lab=chop_en}
C {lab_pin.sym} 1720 460 0 1 {name=l41 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1830 240 0 1 {name=l42 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1990 240 0 1 {name=l43 sig_type=std_logic lab=vamp}
C {lab_pin.sym} 1590 600 0 0 {name=l44 sig_type=std_logic lab=chop_en}
C {lab_pin.sym} 1740 600 0 0 {name=l45 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1890 600 0 0 {name=l46 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1630 550 0 0 {name=l47 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1590 710 0 0 {name=l48 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1590 790 0 0 {name=l49 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1590 870 0 0 {name=l50 sig_type=std_logic lab=chop_en}
C {lab_pin.sym} 1720 920 0 1 {name=l51 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1830 700 0 1 {name=l52 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1990 700 0 1 {name=l53 sig_type=std_logic lab=vamp}
C {lab_pin.sym} 590 100 0 0 {name=l54 sig_type=std_logic lab=chop_en}
C {lab_pin.sym} 740 100 0 0 {name=l55 sig_type=std_logic lab=b1}
C {lab_pin.sym} 630 50 0 0 {name=l56 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 590 210 0 0 {name=l57 sig_type=std_logic lab=b1}
C {lab_pin.sym} 590 290 0 0 {name=l58 sig_type=std_logic lab=chop_en}
C {lab_pin.sym} 720 340 0 1 {name=l59 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 830 150 2 1 {name=l60 sig_type=std_logic lab=selb}
C {lab_pin.sym} 970 150 0 1 {name=l61 sig_type=std_logic lab=sel}
C {lab_pin.sym} 910 80 0 1 {name=l62 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 910 220 2 0 {name=l63 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1630 990 0 0 {name=l64 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1630 1270 0 0 {name=l65 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1590 1040 0 0 {name=l66 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1590 1120 0 0 {name=l67 sig_type=std_logic lab=pbd}
C {lab_pin.sym} 1590 1220 0 0 {name=l68 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1740 1220 0 0 {name=l69 sig_type=std_logic lab=pbd}
C {lab_pin.sym} 2150 1050 0 1 {name=l70 sig_type=std_logic lab=pad}
C {lab_pin.sym} 1950 980 0 1 {name=l71 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2090 980 0 1 {name=l72 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1950 1140 0 0 {name=l73 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2150 1280 2 0 {name=l74 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1950 1190 0 0 {name=l75 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1950 1370 0 0 {name=l76 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1630 1430 0 0 {name=l77 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1630 1710 0 0 {name=l78 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1590 1480 0 0 {name=l79 sig_type=std_logic lab=selb}
C {lab_pin.sym} 1590 1560 0 0 {name=l80 sig_type=std_logic lab=pad}
C {lab_pin.sym} 1590 1660 0 0 {name=l81 sig_type=std_logic lab=selb}
C {lab_pin.sym} 1740 1660 0 0 {name=l82 sig_type=std_logic lab=pad}
C {lab_pin.sym} 2150 1490 0 1 {name=l83 sig_type=std_logic lab=pbd}
C {lab_pin.sym} 1950 1420 0 1 {name=l84 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2090 1420 0 1 {name=l85 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1950 1580 0 0 {name=l86 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2150 1720 2 0 {name=l87 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1950 1630 0 0 {name=l88 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1950 1810 0 0 {name=l89 sig_type=std_logic lab=vssa}
N 330 380 160 380 {}
N 160 380 160 460 {}
N 120 410 120 430 {}
N 120 350 120 380 {}
N 120 460 120 490 {}
N 120 490 270 490 {}
N 120 420 40 420 {}
N 40 420 40 510 {}
N 40 510 330 510 {}
N 330 510 330 520 {}
N 270 580 270 590 {}
N 270 650 270 690 {}
N 330 580 160 580 {}
N 160 580 160 660 {}
N 120 610 120 630 {}
N 120 550 120 580 {}
N 120 660 120 690 {}
N 120 690 270 690 {}
N 120 620 40 620 {}
N 40 620 40 710 {}
N 40 710 330 710 {}
N 330 710 330 720 {}
N 270 780 270 790 {}
N 270 850 270 890 {}
N 330 780 160 780 {}
N 160 780 160 860 {}
N 120 810 120 830 {}
N 120 750 120 780 {}
N 120 860 120 890 {}
N 120 890 270 890 {}
N 120 820 40 820 {}
N 40 820 40 910 {}
N 40 910 330 910 {}
N 330 910 330 920 {}
N 270 980 270 990 {}
N 270 1050 270 1090 {}
N 330 980 160 980 {}
N 160 980 160 1060 {}
N 120 1010 120 1030 {}
N 120 950 120 980 {}
N 120 1060 120 1090 {}
N 120 1090 270 1090 {}
N 120 1020 40 1020 {}
N 40 1020 40 1110 {}
N 40 1110 330 1110 {}
N 330 1110 330 1120 {}
N 270 1180 270 1190 {}
N 270 1250 270 1290 {}
N 330 1180 160 1180 {}
N 160 1180 160 1260 {}
N 120 1210 120 1230 {}
N 120 1150 120 1180 {}
N 120 1260 120 1290 {}
N 120 1290 270 1290 {}
N 120 1220 40 1220 {}
N 40 1220 40 1310 {}
N 40 1310 330 1310 {}
N 330 1310 330 1320 {}
N 270 1380 270 1390 {}
N 270 1450 270 1490 {}
N 330 1380 160 1380 {}
N 160 1380 160 1460 {}
N 120 1410 120 1430 {}
N 120 1350 120 1380 {}
N 120 1460 120 1490 {}
N 120 1490 270 1490 {}
N 120 1420 40 1420 {}
N 40 1420 40 1510 {}
N 40 1510 330 1510 {}
N 330 1510 330 1520 {}
N 270 1580 270 1590 {}
N 270 1650 270 1690 {}
N 330 1580 160 1580 {}
N 160 1580 160 1660 {}
N 120 1610 120 1630 {}
N 120 1550 120 1580 {}
N 120 1660 120 1690 {}
N 120 1690 270 1690 {}
N 120 1620 40 1620 {}
N 1130 480 1300 480 {}
N 1300 480 1300 560 {}
N 1340 510 1340 530 {}
N 1340 450 1340 480 {}
N 1340 560 1340 590 {}
N 1340 590 1190 590 {}
N 1340 520 1420 520 {}
N 1420 520 1420 610 {}
N 1420 610 1130 610 {}
N 1130 610 1130 620 {}
N 1190 680 1190 690 {}
N 1190 750 1190 790 {}
N 1130 680 1300 680 {}
N 1300 680 1300 760 {}
N 1340 710 1340 730 {}
N 1340 650 1340 680 {}
N 1340 760 1340 790 {}
N 1340 790 1190 790 {}
N 1340 720 1420 720 {}
N 1420 720 1420 810 {}
N 1420 810 1130 810 {}
N 1130 810 1130 820 {}
N 1190 880 1190 890 {}
N 1190 950 1190 990 {}
N 1130 880 1300 880 {}
N 1300 880 1300 960 {}
N 1340 910 1340 930 {}
N 1340 850 1340 880 {}
N 1340 960 1340 990 {}
N 1340 990 1190 990 {}
N 1340 920 1420 920 {}
N 1420 920 1420 1010 {}
N 1420 1010 1130 1010 {}
N 1130 1010 1130 1020 {}
N 1190 1080 1190 1090 {}
N 1190 1150 1190 1190 {}
N 1130 1080 1300 1080 {}
N 1300 1080 1300 1160 {}
N 1340 1110 1340 1130 {}
N 1340 1050 1340 1080 {}
N 1340 1160 1340 1190 {}
N 1340 1190 1190 1190 {}
N 1340 1120 1420 1120 {}
N 1420 1120 1420 1210 {}
N 1420 1210 1130 1210 {}
N 1130 1210 1130 1220 {}
N 1190 1280 1190 1290 {}
N 1190 1350 1190 1390 {}
N 1130 1280 1300 1280 {}
N 1300 1280 1300 1360 {}
N 1340 1310 1340 1330 {}
N 1340 1250 1340 1280 {}
N 1340 1360 1340 1390 {}
N 1340 1390 1190 1390 {}
N 1340 1320 1420 1320 {}
N 1420 1320 1420 1410 {}
N 1420 1410 1130 1410 {}
N 1130 1410 1130 1420 {}
N 1190 1480 1190 1490 {}
N 1190 1550 1190 1590 {}
N 1130 1480 1300 1480 {}
N 1300 1480 1300 1560 {}
N 1340 1510 1340 1530 {}
N 1340 1450 1340 1480 {}
N 1340 1560 1340 1590 {}
N 1340 1590 1190 1590 {}
N 1340 1520 1420 1520 {}
N 1420 1520 1420 1610 {}
N 1420 1610 1130 1610 {}
N 1130 1610 1130 1620 {}
N 1190 1680 1190 1690 {}
N 1190 1750 1190 1790 {}
N 1130 1680 1300 1680 {}
N 1300 1680 1300 1760 {}
N 1340 1710 1340 1730 {}
N 1340 1650 1340 1680 {}
N 1340 1760 1340 1790 {}
N 1340 1790 1190 1790 {}
N 1340 1720 1420 1720 {}
N 1630 110 1630 140 {}
N 1630 110 1630 90 {}
N 1630 170 1630 190 {}
N 1780 110 1780 140 {}
N 1780 110 1780 90 {}
N 1780 170 1780 190 {}
N 1930 110 1930 140 {}
N 1930 110 1930 90 {}
N 1930 170 1930 190 {}
N 1630 90 1930 90 {}
N 1630 190 1930 190 {}
N 1630 190 1630 220 {}
N 1630 280 1630 300 {}
N 1630 360 1630 380 {}
N 1630 410 1630 440 {}
N 1630 440 1630 460 {}
N 1630 460 1720 460 {}
N 1630 250 1720 250 {}
N 1630 330 1720 330 {}
N 1720 250 1720 460 {}
N 1790 270 1790 350 {}
N 1830 300 1830 320 {}
N 1830 240 1830 270 {}
N 1830 350 1830 380 {}
N 1790 190 1790 270 {}
N 1950 270 1950 350 {}
N 1990 300 1990 320 {}
N 1990 240 1990 270 {}
N 1990 350 1990 380 {}
N 1830 310 1950 310 {}
N 1990 310 2070 310 {}
N 1830 380 1830 400 {}
N 1990 380 1990 400 {}
N 1720 400 1990 400 {}
N 1630 570 1630 600 {}
N 1630 570 1630 550 {}
N 1630 630 1630 650 {}
N 1780 570 1780 600 {}
N 1780 570 1780 550 {}
N 1780 630 1780 650 {}
N 1930 570 1930 600 {}
N 1930 570 1930 550 {}
N 1930 630 1930 650 {}
N 1630 550 1930 550 {}
N 1630 650 1930 650 {}
N 1630 650 1630 680 {}
N 1630 740 1630 760 {}
N 1630 820 1630 840 {}
N 1630 870 1630 900 {}
N 1630 900 1630 920 {}
N 1630 920 1720 920 {}
N 1630 710 1720 710 {}
N 1630 790 1720 790 {}
N 1720 710 1720 920 {}
N 1790 730 1790 810 {}
N 1830 760 1830 780 {}
N 1830 700 1830 730 {}
N 1830 810 1830 840 {}
N 1790 650 1790 730 {}
N 1950 730 1950 810 {}
N 1990 760 1990 780 {}
N 1990 700 1990 730 {}
N 1990 810 1990 840 {}
N 1830 770 1950 770 {}
N 1990 770 2070 770 {}
N 1830 840 1830 860 {}
N 1990 840 1990 860 {}
N 1720 860 1990 860 {}
N 630 70 630 100 {}
N 630 70 630 50 {}
N 630 130 630 150 {}
N 780 70 780 100 {}
N 780 70 780 50 {}
N 780 130 780 150 {}
N 630 50 780 50 {}
N 630 150 870 150 {}
N 630 150 630 180 {}
N 630 240 630 260 {}
N 630 290 630 320 {}
N 630 320 630 340 {}
N 630 340 720 340 {}
N 630 210 720 210 {}
N 720 210 720 340 {}
N 870 110 870 190 {}
N 910 140 910 160 {}
N 910 80 910 110 {}
N 910 190 910 220 {}
N 910 150 970 150 {}
N 1630 1010 1630 1040 {}
N 1630 1070 1630 1090 {}
N 1630 1010 1630 990 {}
N 1630 990 1720 990 {}
N 1720 990 1720 1120 {}
N 1720 1120 1630 1120 {}
N 1630 1220 1630 1250 {}
N 1780 1220 1780 1250 {}
N 1630 1150 1630 1190 {}
N 1630 1170 1860 1170 {}
N 1780 1170 1780 1190 {}
N 1630 1250 1630 1270 {}
N 1630 1270 1780 1270 {}
N 1780 1270 1780 1250 {}
N 1860 1050 1860 1280 {}
N 1910 1010 1910 1090 {}
N 1950 1040 1950 1060 {}
N 1950 980 1950 1010 {}
N 1950 1090 1950 1120 {}
N 2050 1010 2050 1090 {}
N 2090 1040 2090 1060 {}
N 2090 980 2090 1010 {}
N 2090 1090 2090 1120 {}
N 1860 1050 1910 1050 {}
N 1950 1050 2050 1050 {}
N 2090 1050 2150 1050 {}
N 1950 1120 1950 1140 {}
N 2090 1120 2090 1140 {}
N 1950 1140 2090 1140 {}
N 1910 1240 1910 1320 {}
N 1950 1270 1950 1290 {}
N 1950 1210 1950 1240 {}
N 1950 1320 1950 1350 {}
N 2060 1240 2060 1320 {}
N 2100 1270 2100 1290 {}
N 2100 1210 2100 1240 {}
N 2100 1320 2100 1350 {}
N 2210 1240 2210 1320 {}
N 2250 1270 2250 1290 {}
N 2250 1210 2250 1240 {}
N 2250 1320 2250 1350 {}
N 1860 1280 1910 1280 {}
N 1950 1280 2060 1280 {}
N 2100 1280 2210 1280 {}
N 2250 1280 2310 1280 {}
N 1950 1210 1950 1190 {}
N 1950 1350 1950 1370 {}
N 2100 1210 2100 1190 {}
N 2100 1350 2100 1370 {}
N 2250 1210 2250 1190 {}
N 2250 1350 2250 1370 {}
N 1950 1190 2250 1190 {}
N 1950 1370 2250 1370 {}
N 1630 1450 1630 1480 {}
N 1630 1510 1630 1530 {}
N 1630 1450 1630 1430 {}
N 1630 1430 1720 1430 {}
N 1720 1430 1720 1560 {}
N 1720 1560 1630 1560 {}
N 1630 1660 1630 1690 {}
N 1780 1660 1780 1690 {}
N 1630 1590 1630 1630 {}
N 1630 1610 1860 1610 {}
N 1780 1610 1780 1630 {}
N 1630 1690 1630 1710 {}
N 1630 1710 1780 1710 {}
N 1780 1710 1780 1690 {}
N 1860 1490 1860 1720 {}
N 1910 1450 1910 1530 {}
N 1950 1480 1950 1500 {}
N 1950 1420 1950 1450 {}
N 1950 1530 1950 1560 {}
N 2050 1450 2050 1530 {}
N 2090 1480 2090 1500 {}
N 2090 1420 2090 1450 {}
N 2090 1530 2090 1560 {}
N 1860 1490 1910 1490 {}
N 1950 1490 2050 1490 {}
N 2090 1490 2150 1490 {}
N 1950 1560 1950 1580 {}
N 2090 1560 2090 1580 {}
N 1950 1580 2090 1580 {}
N 1910 1680 1910 1760 {}
N 1950 1710 1950 1730 {}
N 1950 1650 1950 1680 {}
N 1950 1760 1950 1790 {}
N 2060 1680 2060 1760 {}
N 2100 1710 2100 1730 {}
N 2100 1650 2100 1680 {}
N 2100 1760 2100 1790 {}
N 2210 1680 2210 1760 {}
N 2250 1710 2250 1730 {}
N 2250 1650 2250 1680 {}
N 2250 1760 2250 1790 {}
N 1860 1720 1910 1720 {}
N 1950 1720 2060 1720 {}
N 2100 1720 2210 1720 {}
N 2250 1720 2310 1720 {}
N 1950 1650 1950 1630 {}
N 1950 1790 1950 1810 {}
N 2100 1650 2100 1630 {}
N 2100 1790 2100 1810 {}
N 2250 1650 2250 1630 {}
N 2250 1790 2250 1810 {}
N 1950 1630 2250 1630 {}
N 1950 1810 2250 1810 {}

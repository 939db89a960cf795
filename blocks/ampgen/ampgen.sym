v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -150 100 150 {}
B 5 -122.5 -132.5 -117.5 -127.5 {name=vdda dir=inout}
L 4 -120 -130 -100 -130 {}
T {vdda} -95 -136 0 0 0.2 0.2 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=vssa dir=inout}
L 4 -120 -110 -100 -110 {}
T {vssa} -95 -116 0 0 0.2 0.2 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=en dir=in}
L 4 -120 -90 -100 -90 {}
T {en} -95 -96 0 0 0.2 0.2 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=en_b dir=in}
L 4 -120 -70 -100 -70 {}
T {en_b} -95 -76 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=vbp dir=in}
L 4 -120 -50 -100 -50 {}
T {vbp} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=t0 dir=in}
L 4 -120 -30 -100 -30 {}
T {t0} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=t0_b dir=in}
L 4 -120 -10 -100 -10 {}
T {t0_b} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=t1 dir=in}
L 4 -120 10 -100 10 {}
T {t1} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=t1_b dir=in}
L 4 -120 30 -100 30 {}
T {t1_b} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=t2 dir=in}
L 4 -120 50 -100 50 {}
T {t2} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=t2_b dir=in}
L 4 -120 70 -100 70 {}
T {t2_b} -95 64 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=t3 dir=in}
L 4 -120 90 -100 90 {}
T {t3} -95 84 0 0 0.2 0.2 {}
B 5 -122.5 107.5 -117.5 112.5 {name=t3_b dir=in}
L 4 -120 110 -100 110 {}
T {t3_b} -95 104 0 0 0.2 0.2 {}
B 5 -122.5 127.5 -117.5 132.5 {name=vamp dir=inout}
L 4 -120 130 -100 130 {}
T {vamp} -95 124 0 0 0.2 0.2 {}
T {@symname} -60 -180 0 0 0.3 0.3 {}
T {@name} -60 155 0 0 0.2 0.2 {}

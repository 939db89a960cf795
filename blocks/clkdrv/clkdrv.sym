v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -80 100 80 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vdda dir=inout}
L 4 -120 -60 -100 -60 {}
T {vdda} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vssa dir=inout}
L 4 -120 -40 -100 -40 {}
T {vssa} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vamp dir=inout}
L 4 -120 -20 -100 -20 {}
T {vamp} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=ck dir=in}
L 4 -120 0 -100 0 {}
T {ck} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=ck_b dir=in}
L 4 -120 20 -100 20 {}
T {ck_b} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=chop_en dir=in}
L 4 -120 40 -100 40 {}
T {chop_en} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=chop_en_b dir=in}
L 4 -120 60 -100 60 {}
T {chop_en_b} -95 54 0 0 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=ca dir=out}
L 4 100 -60 120 -60 {}
T {ca} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=cb dir=out}
L 4 100 -40 120 -40 {}
T {cb} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=p1 dir=out}
L 4 100 -20 120 -20 {}
T {p1} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=p1_b dir=out}
L 4 100 0 120 0 {}
T {p1_b} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=p2 dir=out}
L 4 100 20 120 20 {}
T {p2} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=p2_b dir=out}
L 4 100 40 120 40 {}
T {p2_b} 95 34 0 1 0.2 0.2 {}
T {@symname} -60 -110 0 0 0.3 0.3 {}
T {@name} -60 85 0 0 0.2 0.2 {}

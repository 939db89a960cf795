v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 80 -20 100 -20 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 -100 100 -80 100 {}
L 4 80 60 100 60 {}
L 4 80 100 100 100 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdda dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vssa dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=d1 dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=d2 dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=o1 dir=out}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vbn dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=vbnc dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=vbpc dir=in}
B 5 97.5 57.5 102.5 62.5 {name=p1_b dir=in}
B 5 97.5 97.5 102.5 102.5 {name=p2_b dir=in}
T {@symname} -40 -130 0 0 0.3 0.3 {}
T {@name} 20 -170 0 0 0.2 0.2 {}
T {d1} -75 -110 0 0 0.2 0.2 {}
T {d2} -75 -70 0 0 0.2 0.2 {}
T {o1} 75 -30 0 1 0.2 0.2 {}
T {vbn} -75 -30 0 0 0.2 0.2 {}
T {vbnc} -75 10 0 0 0.2 0.2 {}
T {vbpc} -75 50 0 0 0.2 0.2 {}
T {p1_b} 75 50 0 1 0.2 0.2 {}
T {p2_b} 75 90 0 1 0.2 0.2 {}

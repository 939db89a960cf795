v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -50 100 50 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=vdda dir=inout}
L 4 -120 -30 -100 -30 {}
T {vdda} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=vssa dir=inout}
L 4 -120 -10 -100 -10 {}
T {vssa} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=en dir=in}
L 4 -120 10 -100 10 {}
T {en} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=en_b dir=in}
L 4 -120 30 -100 30 {}
T {en_b} -95 24 0 0 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=vbp dir=out}
L 4 100 -30 120 -30 {}
T {vbp} 95 -36 0 1 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=vbpc dir=out}
L 4 100 -10 120 -10 {}
T {vbpc} 95 -16 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=vbn dir=out}
L 4 100 10 120 10 {}
T {vbn} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=vbnc dir=out}
L 4 100 30 120 30 {}
T {vbnc} 95 24 0 1 0.2 0.2 {}
T {@symname} -60 -80 0 0 0.3 0.3 {}
T {@name} -60 55 0 0 0.2 0.2 {}

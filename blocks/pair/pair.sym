v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 0 -120 0 -100 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 80 60 100 60 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdda dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=g1 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=g2 dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=d1 dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=d2 dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=vbp dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=vbpc dir=in}
B 5 97.5 57.5 102.5 62.5 {name=tail dir=inout}
T {@symname} -40 -90 0 0 0.3 0.3 {}
T {@name} 20 -130 0 0 0.2 0.2 {}
T {g1} -75 -50 0 0 0.2 0.2 {}
T {g2} -75 -10 0 0 0.2 0.2 {}
T {d1} 75 -50 0 1 0.2 0.2 {}
T {d2} 75 -10 0 1 0.2 0.2 {}
T {vbp} -75 30 0 0 0.2 0.2 {}
T {vbpc} -75 70 0 0 0.2 0.2 {}
T {tail} 75 50 0 1 0.2 0.2 {}

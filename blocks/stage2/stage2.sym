v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -40 -80 -40 {}
L 4 80 0 100 0 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdda dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vssa dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=o1 dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=vbn dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=en dir=in}
T {@symname} -40 -70 0 0 0.3 0.3 {}
T {@name} 20 -110 0 0 0.2 0.2 {}
T {o1} -75 -50 0 0 0.2 0.2 {}
T {out} 75 -10 0 1 0.2 0.2 {}
T {vbn} -75 -10 0 0 0.2 0.2 {}
T {en} -75 30 0 0 0.2 0.2 {}

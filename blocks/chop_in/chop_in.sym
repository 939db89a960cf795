v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -80 100 -80 {}
L 4 80 -40 100 -40 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 80 40 100 40 {}
L 4 80 80 100 80 {}
L 4 0 120 0 140 {}
L 4 -40 -140 -40 -120 {}
L 4 40 -140 40 -120 {}
L 4 60 -140 60 -120 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=inp dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inn dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=g1 dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=g2 dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=ca dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=cb dir=in}
B 5 97.5 37.5 102.5 42.5 {name=ga dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=gb dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vssa dir=inout}
B 5 -42.5 -142.5 -37.5 -137.5 {name=cm dir=inout}
B 5 37.5 -142.5 42.5 -137.5 {name=chop_en dir=in}
B 5 57.5 -142.5 62.5 -137.5 {name=chop_en_b dir=in}
T {@symname} -60 -110 0 0 0.3 0.3 {}
T {@name} 20 -150 0 0 0.2 0.2 {}
T {inp} -75 -90 0 0 0.2 0.2 {}
T {inn} -75 -50 0 0 0.2 0.2 {}
T {g1} 75 -90 0 1 0.2 0.2 {}
T {g2} 75 -50 0 1 0.2 0.2 {}
T {ca} -75 30 0 0 0.2 0.2 {}
T {cb} -75 70 0 0 0.2 0.2 {}
T {ga} 75 30 0 1 0.2 0.2 {}
T {gb} 75 70 0 1 0.2 0.2 {}
T {vssa} 5 100 0 0 0.2 0.2 {}
T {cm} -35 -115 0 0 0.2 0.2 {}

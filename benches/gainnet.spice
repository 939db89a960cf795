* Gain-100 network of identical rhigh units (R8)
* Rf is 99 units in 11 strings of 9 and Rg is one, so Rf/Rg = 99 whatever the sheet resistance does.
* The substrate goes to the bench's ground, so that vssa carries the IP's current alone.
* unit of about 2.5 kOhm
.subckt runit a b sub
xr a b sub rhigh w=1e-6 l=1.75e-6 m=1 b=0
.ends runit
.subckt r9 a b sub
x1 a n1 sub runit
x2 n1 n2 sub runit
x3 n2 n3 sub runit
x4 n3 n4 sub runit
x5 n4 n5 sub runit
x6 n5 n6 sub runit
x7 n6 n7 sub runit
x8 n7 n8 sub runit
x9 n8 b sub runit
.ends r9
.subckt gainnet out inn ref sub
xrg inn ref sub runit
xf1 out m1 sub r9
xf2 m1 m2 sub r9
xf3 m2 m3 sub r9
xf4 m3 m4 sub r9
xf5 m4 m5 sub r9
xf6 m5 m6 sub r9
xf7 m6 m7 sub r9
xf8 m7 m8 sub r9
xf9 m8 m9 sub r9
xf10 m9 m10 sub r9
xf11 m10 inn sub r9
.ends gainnet

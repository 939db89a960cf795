* Networks for closed-loop gains 2, 5, 10 and 20 of the gain-100 network's units (R8)
* Include gainnet.spice first, since these use its runit and r9.
.subckt gainnet_g2 out inn ref sub
* Rf 1 unit, Rg 1 unit
xrg inn ref sub runit
xrf out inn sub runit
.ends gainnet_g2
.subckt gainnet_g5 out inn ref sub
* Rf 4 units, Rg 1 unit
xrg inn ref sub runit
xf1 out m1 sub runit
xf2 m1 m2 sub runit
xf3 m2 m3 sub runit
xf4 m3 inn sub runit
.ends gainnet_g5
.subckt gainnet_g10 out inn ref sub
* Rf 9 units (one string of 9), Rg 1 unit
xrg inn ref sub runit
xf1 out inn sub r9
.ends gainnet_g10
.subckt gainnet_g20 out inn ref sub
* Rf 19 units (two strings of 9 and one unit), Rg 1 unit
xrg inn ref sub runit
xf1 out m1 sub r9
xf2 m1 m2 sub r9
xf3 m2 inn sub runit
.ends gainnet_g20

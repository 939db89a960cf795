startup: the constant-gm bias starting with all its loads, from bias_en
.include ../netlist/opamp.spice
.include gainnet.spice
.include trim_code.spice
.param code={trim_code}
* the bias phase's rest state, no bench forcing
.param vcm=1.0 t_en=5u dv_force=1.6 force_gb=0 rest=1
.include rig_static.spice
* en from shutdown, 2 ns edge
ven enh 0 pwl(0 0 {t_en} 0 {t_en+2n} {vdd})
venb enbh 0 pwl(0 {vdd} {t_en} {vdd} {t_en+2n} 0)
vin inp 0 {vcm}
vcm ref 0 {vcm}
xnet out inn ref 0 gainnet
cload out 0 10p
.option method=gear reltol=1e-4
* slow nodes where a long shutdown at V_cm leaves them
* Hold them through an operating point at zero supply, not uic, which stopped ngspice at slow with
* the start-up fault planted. Only front's ports and g1, g2 keep their names in the extracted cell.
.ic v(out)={vcm} v(inn)={vcm} v(xop.cm)={vcm} v(xop.xfront.g1)={vcm} v(xop.xfront.g2)={vcm}
.ic v(ga)={vcm} v(gb)={vcm}
.control
set wr_singlescale
set wr_vecnames
save i(vdda)
tran 10n 45u 0 100n
wrdata startup.dat i(vdda)
rusage all
.endc

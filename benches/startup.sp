startup: the constant-gm bias starting with all its loads, from bias_en
* The whole analog part (opamp) in its rest state (chop_en and ck low, rig_static's rest = 1: the loop
* closed through the input chopper's rest devices, no bench forcing), en rising at 5 us with a 2 ns edge
* from the shutdown state. The bias current is seen as the analog supply current, every branch of
* which is a mirror of the bias: t_bias_us is the time from en to that current within 5 % of its
* final value (the average of the last 5 us), taken by benches/post_startup.py as the last exit
* from the +-5 % band. Sign of life (design review R3): the final current must lie within 10 % of
* the value expected at the corner (in the post script), or no figure is printed.
* Tolerances: gear, reltol 1e-4, at most 100 ns a step. The transient starts from an operating point at
* t = 0 with vdda at 0 V (its dc value follows the ramp's start), the .ic values held during it, not
* from uic's unsolved state: with uic the planted start-up fault stopped ngspice at slow on the extracted
* core ("timestep too small" during the ramp; design failures, entry 39).
.include ../netlist/opamp.spice
.include gainnet.spice
.include trim_code.spice
.param code={trim_code}
.param vcm=1.0 t_en=5u dv_force=1.6 force_gb=0 rest=1
.include rig_static.spice
ven enh 0 pwl(0 0 {t_en} 0 {t_en+2n} {vdd})
venb enbh 0 pwl(0 {vdd} {t_en} {vdd} {t_en+2n} 0)
vin inp 0 {vcm}
vcm ref 0 {vcm}
xnet out inn ref 0 gainnet
cload out 0 10p
.option method=gear reltol=1e-4
* From power-up in shutdown (vdda ramps over 2 us, en low until 5 us); the slow nodes start where a
* long shutdown at V_cm leaves them (the rest devices hold ga, gb and cm at V_cm and the pair's gates
* at the inputs). Only front's ports and its own nets g1, g2 are set, the names that its extracted
* netlist keeps (benches/rig.spice); the filtered inputs ip, in follow inp, inn through R_s in the
* operating point.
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

wakeup: enable to period-averaged output within 0.1 % of final, sequencer acting
* Whole IP at gain 100, V_cm = 1.0 V, V_in = EMF - V_cm = +5 mV from the start, en rising at
* 10.2 us, just after a clk rising edge (design review R10: the slowest case for the synchroniser).
* benches/post_wakeup.py averages out over each whole clk period, takes the final value as the
* average of the last two periods (300-320 us), which must lie within 1 % of V_ref + 100 V_in,
* and reports the end of the first period after the last one outside +-0.1 % of final; ready
* must have risen, and ga, gb must chop. It also prints the charge into inp over the first
* chopping edge (R10 budget: <= 0.3 pC).
* Tolerances: gear, reltol 1e-4, abstol 10 pA, vntol 10 uV, chgtol 1 fC, at most 100 ns a step, and
* xtrtol 7 (ngspice otherwise cuts the truncation tolerance to 1 for the co-simulated logic).
.include ../netlist/gwalen.spice
.include gainnet.spice
.include trim_code.spice
.param code={trim_code}
.param vcm=1.0 t_en=10.2u t_step=1 emf_a={vcm+5m} emf_b={vcm+5m}
.param src_r=1meg src_c=5p src_cp=5p inn_r=1
.param t_ramp=2u
.include rig.spice
.option method=gear xtrtol=7 reltol=1e-4 abstol=1e-11 vntol=1e-5 chgtol=1e-15
.control
set wr_singlescale
set wr_vecnames
save v(out) v(ref) v(ready) v(xdut.ga) v(xdut.gb) v(xdut.xop.vamp) v(xdut.ce_h) i(vinp)
tran 10n 320u 0 100n uic
wrdata wakeup.dat v(out) v(ref) v(ready) v(xdut.ga) v(xdut.gb) v(xdut.xop.vamp) v(xdut.ce_h) i(vinp)
rusage all
.endc

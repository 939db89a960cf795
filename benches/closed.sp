closed: whole IP at gain 100, +-5 mV steps at 1.0 V common mode, sequencer acting
.include ../netlist/gwalen.spice
.include gainnet.spice
.include trim_code.spice
.param code={trim_code}
* each level lasts over 8 electrode time constants (1 MOhm, 15 pF), settling to 0.025 %
.param vcm=1.0 t_en=10.2u t_step=240u emf_a={vcm+5m} emf_b={vcm-5m}
.param src_r=1meg src_c=5p src_cp=5p inn_r=1
.param t_ramp=2u clk_duty=0.5
.include rig.spice
* xtrtol=7 keeps the truncation tolerance, which ngspice otherwise cuts to 1 for co-simulated logic
* Tight tolerances resolve the 10 mV step, averaged over 40 us, to well under 0.05 %.
.option method=gear xtrtol=7 reltol=1e-4 abstol=1e-11 vntol=1e-5 chgtol=1e-15
.control
set wr_singlescale
set wr_vecnames
save v(out) v(inn) v(ref) v(emf) v(ready) v(xdut.ga) v(xdut.gb) v(xdut.xop.vamp) i(vdda)
tran 10n 420u 0 100n
wrdata closed.dat v(out) v(inn) v(ref) v(emf) v(ready) v(xdut.ga) v(xdut.gb) v(xdut.xop.vamp) i(vdda)
rusage all
.endc

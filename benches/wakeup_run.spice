* wakeup_run: the wake-up bench's body (benches/wakeup.sp and benches/wakeup_early.sp set t_en
* and include it): the whole IP at gain 100 from a power-up, run to t_stop, 340 us (430 us before
* make wakeup-window, doc/wakeup_window.md); a source slower than the bench's electrode needs more.
* Tolerances: gear, reltol 1e-4, abstol 10 pA, vntol 10 uV, chgtol 1 fC, at most 100 ns a step, and
* xtrtol 7 (ngspice otherwise cuts the truncation tolerance to 1 for the co-simulated logic).
.include ../netlist/gwalen.spice
.include gainnet.spice
.include trim_code.spice
.param code={trim_code}
.param vcm=1.0 t_step=1 emf_a={vcm+5m} emf_b={vcm+5m}
.param src_r=1meg src_c=5p src_cp=5p inn_r=1
.param t_ramp=2u clk_duty=0.5 t_stop=340u
.csparam tstop={t_stop}
.include rig.spice
.option method=gear xtrtol=7 reltol=1e-4 abstol=1e-11 vntol=1e-5 chgtol=1e-15
.control
set wr_singlescale
set wr_vecnames
save v(out) v(ref) v(ready) v(xdut.ga) v(xdut.gb) v(xdut.xop.vamp) v(xdut.ce_h) i(vinp)
tran 10n $&tstop 0 100n
wrdata wakeup.dat v(out) v(ref) v(ready) v(xdut.ga) v(xdut.gb) v(xdut.xop.vamp) v(xdut.ce_h) i(vinp)
rusage all
.endc

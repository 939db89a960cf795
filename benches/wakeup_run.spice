* Wake-up bench body, the deck sets t_en, vcm and the input vin
.include ../netlist/gwalen.spice
.include gainnet.spice
.include trim_code.spice
.param code={trim_code}
.param t_step=1 emf_a={vcm+vin} emf_b={vcm+vin}
.param src_r=1meg src_c=5p src_cp=5p inn_r=1
* 340 us suffices for the bench's electrode only, a slower source needs a longer run
.param t_ramp=2u clk_duty=0.5 t_stop=340u
.csparam tstop={t_stop}
.include rig.spice
* xtrtol=7 keeps the truncation tolerance, which ngspice otherwise cuts to 1 for co-simulated logic
.option method=gear xtrtol=7 reltol=1e-4 abstol=1e-11 vntol=1e-5 chgtol=1e-15
.control
set wr_singlescale
set wr_vecnames
save v(out) v(ref) v(emf) v(ready) v(xdut.ga) v(xdut.gb) v(xdut.xop.vamp) v(xdut.ce_h) i(vinp)
tran 10n $&tstop 0 100n
wrdata wakeup.dat v(out) v(ref) v(emf) v(ready) v(xdut.ga) v(xdut.gb) v(xdut.xop.vamp) v(xdut.ce_h) i(vinp)
rusage all
.endc

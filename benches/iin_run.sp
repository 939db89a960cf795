iin_run: whole IP at gain 100 behind the electrode, EMF = V_cm, sequencer acting (input current)
* Run by benches/iin.py (the iin and trim benches), which sets vcm and code, and reads iin.dat.
* Period-averaged current at each pin through 0 V ammeters right at the pins (vinp, vinn), over
* the whole clk periods of 220-300 us: by then the electrode (tau = 1 MOhm * 15 pF) and the
* chopper's common-mode node cm (R_sense * ~0.2 pF) have settled from the first edge.
* Tolerances: gear, reltol 1e-4, abstol 10 pA, vntol 10 uV, chgtol 1 fC, at most 100 ns a step, and
* xtrtol 7 (ngspice otherwise cuts the truncation tolerance to 1 for the co-simulated logic);
* make iin-tolerance reruns it with reltol, abstol, vntol and chgtol halved (benches/iin.py --tol 0.5;
* input current must move by less than 2 pA).
.include ../netlist/gwalen.spice
.include gainnet.spice
.include trim_code.spice
.param code={trim_code}
.param vcm=1.0 t_en=10.2u t_step=1 emf_a={vcm} emf_b={vcm}
.param src_r=1meg src_c=5p src_cp=5p inn_r=1
.param t_ramp=2u
.include rig.spice
.option method=gear xtrtol=7 reltol=1e-4 abstol=1e-11 vntol=1e-5 chgtol=1e-15
.control
set wr_singlescale
set wr_vecnames
save i(vinp) i(vinn) v(out) v(ref) v(xdut.ga) v(xdut.gb) v(xdut.xop.vamp)
tran 10n 300u 0 100n uic
wrdata iin.dat i(vinp) i(vinn) v(out) v(ref) v(xdut.ga) v(xdut.gb) v(xdut.xop.vamp)
rusage all
.endc

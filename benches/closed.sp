closed: whole IP at gain 100, +-5 mV steps at 1.0 V common mode, sequencer acting
* Figures: gain_err_pct (the IP's gain against the network's own ratio, from period averages)
* and idd_ua (analog supply current while chopping, period-averaged). post: benches/post_closed.py.
* Timeline: en rises at 10.2 us, just after a clk rising edge; chopping starts when the sequencer
* says; the EMF sits at V_cm + 5 mV until 240 us, then at V_cm - 5 mV. Each level is averaged over
* the four whole chopping periods that end at 240 us and at 420 us (the electrode settles with
* tau = 1 MOhm * 15 pF: about 8 tau per level for 0.025 % of the step).
* Tolerances: gear, reltol 1e-4, abstol 10 pA, vntol 10 uV, chgtol 1 fC, at most 100 ns a step, and
* xtrtol 7 (ngspice otherwise cuts the truncation tolerance to 1 for the co-simulated logic):
* tight enough that a 10 mV step averaged over 40 us is resolved to well under 0.05 %.
.include ../netlist/gwalen.spice
.include gainnet.spice
.include trim_code.spice
.param code={trim_code}
.param vcm=1.0 t_en=10.2u t_step=240u emf_a={vcm+5m} emf_b={vcm-5m}
.param src_r=1meg src_c=5p src_cp=5p inn_r=1
.param t_ramp=2u clk_duty=0.5
.include rig.spice
.option method=gear xtrtol=7 reltol=1e-4 abstol=1e-11 vntol=1e-5 chgtol=1e-15
.control
set wr_singlescale
set wr_vecnames
save v(out) v(inn) v(ref) v(emf) v(ready) v(xdut.ga) v(xdut.gb) v(xdut.xop.vamp) i(vdda)
tran 10n 420u 0 100n
wrdata closed.dat v(out) v(inn) v(ref) v(emf) v(ready) v(xdut.ga) v(xdut.gb) v(xdut.xop.vamp) i(vdda)
rusage all
.endc

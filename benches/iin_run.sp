iin_run: whole IP at gain 100 behind the electrode, EMF = V_cm, sequencer acting (input current)
* Run by benches/iin.py (the iin, trim, iin_mc and sweep benches), which sets vcm and code, and
* reads iin.dat. The current at each pin goes through a 0 V ammeter right at the pin (vinp, vinn)
* and is integrated by a charge meter (fqinp/cqinp, fqinn/cqinn): ngspice integrates it on 10 fF
* with the same formula and time steps as the circuit's own capacitors, so the meter's change over
* whole chopping periods is the charge that went through the pin. A trapezoid average of the sampled
* ammeter current is not: with gear the capacitors' currents do not sum to their charge under the
* trapezoid rule, which read -18 pA at inn for a true +1.8 pA (design review R18, doc/inn_trace.md).
* The meters are read at 217.5 and 257.5 us, a quarter period away from the chopping edges: by then
* the electrode (tau = 1 MOhm * 15 pF) and the chopper's common-mode node cm (R_sense * ~0.2 pF)
* have settled from the first edge. The electrode's own current (R_m, C_m, C_p) checks the inp meter.
* The iin, trim and iin_mc benches stop the deck earlier and read four periods from 207.5 us (iin)
* or 187.5 us (trim, iin_mc): benches/iin.py, IIN_METER and TT_METER, each with its record.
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
.param t_ramp=2u clk_duty=0.5
.include rig.spice
.option method=gear xtrtol=7 reltol=1e-4 abstol=1e-11 vntol=1e-5 chgtol=1e-15
* charge meters at the pins: v(qinp) = integral of I(inp) / 10 fF (1 pA over 80 us: 8 mV)
fqinp 0 qinp vinp 1
cqinp qinp 0 10f
fqinn 0 qinn vinn 1
cqinn qinn 0 10f
.ic v(qinp)=0 v(qinn)=0
.control
set wr_singlescale
set wr_vecnames
save v(qinp) v(qinn) v(emf) v(ex) v(out) v(ref) v(xdut.ga) v(xdut.gb) v(xdut.xop.vamp)
tran 10n 260u 0 100n
wrdata iin.dat v(qinp) v(qinn) v(emf) v(ex) v(out) v(ref) v(xdut.ga) v(xdut.gb) v(xdut.xop.vamp)
rusage all
.endc

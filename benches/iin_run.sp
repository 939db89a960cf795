iin_run: whole IP at gain 100 behind the electrode, EMF = V_cm, sequencer acting (input current)
.include ../netlist/gwalen.spice
.include gainnet.spice
.include trim_code.spice
.param code={trim_code}
.param vcm=1.0 t_en=10.2u t_step=1 emf_a={vcm} emf_b={vcm}
.param src_r=1meg src_c=5p src_cp=5p inn_r=1
.param t_ramp=2u clk_duty=0.5
.include rig.spice
* xtrtol=7 keeps the truncation tolerance, which ngspice otherwise cuts to 1 for co-simulated logic
.option method=gear xtrtol=7 reltol=1e-4 abstol=1e-11 vntol=1e-5 chgtol=1e-15
* charge meters at the pins, 1 pA over 80 us reading 8 mV
* Integrate in ngspice, since a trapezoid average of the ammeter current under gear read -18 pA
* at inn for a true +1.8 pA (R18).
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

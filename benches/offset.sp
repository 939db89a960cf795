offset: residual input offset, untrimmed (code 8), 10 kOhm at each input, one mismatch sample
* Whole IP at gain 100 with 10 kOhm from V_cm to inp and 10 kOhm between the network and inn,
* sequencer acting. vos_uv = (period-averaged out - V_cm) / 100, averaged over the four whole chopping
* periods of 150-190 us (chopping runs from 75 us). The row's samples draw mismatch (signoff's seeds); no seed is set here.
* Sign of life: ga, gb chop (their swing is printed) and out lies within 0.1 V of V_cm.
* Tolerances: gear, reltol 1e-4, abstol 10 pA, vntol 10 uV, chgtol 1 fC, at most 100 ns a step, and
* xtrtol 7 (ngspice otherwise cuts the truncation tolerance to 1 for the co-simulated logic).
.include ../netlist/gwalen.spice
.include gainnet.spice
.param code=8
.param vcm=1.0 t_en=10.2u t_step=1 emf_a={vcm} emf_b={vcm}
.param src_r=10k src_c=1f src_cp=1f inn_r=10k
.param t_ramp=2u clk_duty=0.5
.include rig.spice
.option method=gear xtrtol=7 reltol=1e-4 abstol=1e-11 vntol=1e-5 chgtol=1e-15
.control
save v(out) v(ref) v(xdut.ga) v(xdut.gb)
tran 10n 190u 0 100n
meas tran vo avg v(out) from=150u to=190u
meas tran vr avg v(ref) from=150u to=190u
meas tran gapp pp v(xdut.ga) from=150u to=190u
meas tran gbpp pp v(xdut.gb) from=150u to=190u
let vos = (vo - vr)/100*1e6
if (gapp gt 0.8) & (gbpp gt 0.8) & (abs(vo - vr) lt 0.1)
  echo "vos_uv = $&vos"
else
  echo "offset: no figure: no chopping or out far from V_cm"
end
rusage all
.endc

offset: residual input offset, untrimmed (code 8), 10 kOhm at each input, one mismatch sample
.include ../netlist/gwalen.spice
.include gainnet.spice
.param code=8
.param vcm=1.0 t_en=10.2u t_step=1 emf_a={vcm} emf_b={vcm}
.param src_r=10k src_c=1f src_cp=1f inn_r=10k
.param t_ramp=2u clk_duty=0.5
.include rig.spice
* xtrtol=7 keeps the truncation tolerance, which ngspice otherwise cuts to 1 for co-simulated logic
.option method=gear xtrtol=7 reltol=1e-4 abstol=1e-11 vntol=1e-5 chgtol=1e-15
* no seed here, signoff's samples draw the mismatch
.control
save v(out) v(ref) v(xdut.ga) v(xdut.gb)
tran 10n 190u 0 100n
* four whole chopping periods, chopping from 75 us
meas tran vo avg v(out) from=150u to=190u
meas tran vr avg v(ref) from=150u to=190u
meas tran gapp pp v(xdut.ga) from=150u to=190u
meas tran gbpp pp v(xdut.gb) from=150u to=190u
let vos = (vo - vr)/100*1e6
meas tran opp pp v(out) from=150u to=190u
* signs of life, ga and gb chopping and out near V_cm
if (gapp gt 0.8) & (gbpp gt 0.8) & (abs(vo - vr) lt 0.1)
  echo "vos_uv = $&vos"
  * ripple
  * for the datasheet (R47), no row reads them
  let rpp = 1e3*opp
  set ripple_pp = $&rpp
  * DFT over the four periods, since ngspice's fourier reads only the last period
  linearize v(out)
  let dt = time[1] - time[0]
  let k1 = floor((150u - time[0])/dt + 0.5)
  let k2 = floor((190u - time[0])/dt + 0.5) - 1
  if length(time) gt k2 + 1
    let vw = v(out)[$&k1,$&k2]
    let wt = 2*pi*100k*time[$&k1,$&k2]
    let re = 2*mean(vw*cos(wt))
    let im = 2*mean(vw*sin(wt))
    let r100 = 1e3*sqrt(re*re + im*im)
    echo "ripple_pp_mv = $ripple_pp"
    echo "ripple_100k_mv = $&r100"
  else
    echo "offset: no ripple figure: the run ends before the window does"
  end
  * ripple end
else
  echo "offset: no figure: no chopping or out far from V_cm"
end
rusage all
.endc

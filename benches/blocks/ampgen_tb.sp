* ampgen block bench: vamp for the 16 trim codes, steps, tracking of the replica's |V_GS|,
* supply current, ripple under the clock driver's load, shutdown current
* Corner: signoff supplies the models and the temperature; the .param line holds the typical vdd,
* which a corner's vdd replaces.
.param vdd=3.3
.include ../../build/xschem/ampgen.spice
.option method=gear reltol=1e-4

* code and enable: enop=1 holds en high (the .op sweep), enop=0 lets en rise at 2 us (transients)
.param code=8 enop=1
.param b0='code - 2*floor(code/2)'
.param b1='floor(code/2) - 2*floor(code/4)'
.param b2='floor(code/4) - 2*floor(code/8)'
.param b3='floor(code/8) - 2*floor(code/16)'

VDDA vdda 0 {vdd}
VSSA vssa 0 0
* vbp: the bias line, a unit PMOS (8u/4u) diode at 5 uA from a bench supply, 50 fF of wire
VDDX vddx 0 {vdd}
XPB vbp vbp vddx vddx sg13_hv_pmos w=8u l=4u ng=1 m=1
IPB vbp 0 5u
CWP vbp 0 50f
* en / en_b and the trim code from level shifters at vdda levels: 1 kOhm, 2 ns edges
VEN  en_s  0 PULSE({vdd*enop} {vdd} 2u 2n 2n 1 2)
VENB enb_s 0 PULSE({vdd*(1-enop)} 0 2u 2n 2n 1 2)
REN  en_s  en   1k
RENB enb_s en_b 1k
VT0 t0_s 0 {vdd*b0}
VT0B t0b_s 0 {vdd*(1-b0)}
VT1 t1_s 0 {vdd*b1}
VT1B t1b_s 0 {vdd*(1-b1)}
VT2 t2_s 0 {vdd*b2}
VT2B t2b_s 0 {vdd*(1-b2)}
VT3 t3_s 0 {vdd*b3}
VT3B t3b_s 0 {vdd*(1-b3)}
RT0 t0_s t0 1k
RT0B t0b_s t0_b 1k
RT1 t1_s t1 1k
RT1B t1b_s t1_b 1k
RT2 t2_s t2 1k
RT2B t2b_s t2_b 1k
RT3 t3_s t3 1k
RT3B t3b_s t3_b 1k
XDUT vdda vssa en en_b vbp t0 t0_b t1 t1_b t2 t2_b t3 t3_b vamp ampgen
* load: the clock driver's last inverters draw 0.6 pC per edge from vamp, two phases at 100 kHz
* (30 uA for 20 ns each), from 40 us on
ILA vamp 0 PULSE(0 30u 40u 5n 5n 15n 10u)
ILB vamp 0 PULSE(0 30u 45u 5n 5n 15n 10u)

.control
* ---- the 16 codes, en held high (operating points) ----
let vamps = vector(16)
let vgsr = vector(16)
let vsgf = vector(16)
let k = 0
while k < 16
  alterparam code = $&k
  reset
  op
  let vamps[k] = v(vamp)
  let vgsr[k] = v(xdut.vtop) - v(xdut.g)
  let vsgf[k] = v(vamp) - v(xdut.vtop)
  if k eq 8
    let tmp = v(xdut.vtop) - v(xdut.g)
    set vgs_rep = $&tmp
    let tmp = v(vamp) - v(xdut.vtop)
    set vsg_fol = $&tmp
    let tmp = abs(@n.xdut.xmr.nsg13_hv_pmos[vth])
    set vth_rep = $&tmp
    let tmp = abs(@n.xdut.xmr.nsg13_hv_pmos[ids])*1e6
    set irep = $&tmp
  end
  let k = k + 1
end
let k = 0
while k < 16
  let vv = vamps[k]
  set kk = $&k
  if k < 10
    echo "vamp_c0{$kk}_v = $&vv"
  else
    echo "vamp_c{$kk}_v = $&vv"
  end
  let k = k + 1
end
* steps; codes above vdda - 0.35 V count as saturated and are left out of the step figures
let vsat = v(vdda) - 0.35
let steps = vamps[1,15] - vamps[0,14]
let mono = 1
let nsat = 0
let smin = 1
let smax = 0
let k = 0
while k < 15
  let st = steps[k]
  if st <= 0
    let mono = 0
  end
  if vamps[k+1] > vsat
    let nsat = nsat + 1
  else
    if st < smin
      let smin = st
    end
    if st > smax
      let smax = st
    end
  end
  let k = k + 1
end
let step_min_mv = smin*1e3
let step_max_mv = smax*1e3
let first_sat = 16 - nsat
echo "monotonic = $&mono"
echo "sat_codes = $&nsat"
echo "first_sat_code = $&first_sat"
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
let vamp_c08 = vamps[8]
echo "vamp_c08_v = $&vamp_c08"
echo "vgs_rep_v = $vgs_rep"
echo "vth_rep_v = $vth_rep"
echo "vsg_fol_v = $vsg_fol"
echo "irep_c08_ua = $irep"
* ---- transient at code 8 and 15: en rises at 2 us, load from 40 us ----
alterparam enop = 0
foreach c 8 15
  alterparam code = $c
  reset
  save vamp i(VDDA) i(VSSA)
  tran 5n 80u
  meas tran idd avg i(VDDA) from=60u to=80u
  meas tran ioffd avg i(VDDA) from=1u to=2u
  meas tran ioffs avg i(VSSA) from=1u to=2u
  meas tran vmax max v(vamp) from=60u to=80u
  meas tran vmin min v(vamp) from=60u to=80u
  meas tran vpre find v(vamp) at=64.99u
  meas tran vdip min v(vamp) from=65u to=66u
  meas tran vfin avg v(vamp) from=30u to=40u
  let vlim = 0.95*vfin
  meas tran tamp when v(vamp)=vlim rise=1
  let ripple = (vmax - vmin)*1e3
  let droop = (vpre - vdip)*1e3
  let iddu = -idd*1e6
  let ioff = max(abs(ioffd), abs(ioffs))*1e9
  let tampu = (tamp - 2u)*1e6
  echo "ripple_c{$c}_mv = $&ripple"
  echo "droop_c{$c}_mv = $&droop"
  echo "idd_c{$c}_ua = $&iddu"
  echo "t_amp_c{$c}_us = $&tampu"
  if $c eq 8
    set ripple8 = $&ripple
    set idd8 = $&iddu
    set ioff = $&ioff
  else
    set ripple15 = $&ripple
    set idd15 = $&iddu
  end
end
let ripple_mv = max($ripple8, $ripple15)
let idd_ua = max($idd8, $idd15)
echo "ripple_mv = $&ripple_mv"
echo "idd_ua = $&idd_ua"
echo "ioff_na = $ioff"
.endc
.end

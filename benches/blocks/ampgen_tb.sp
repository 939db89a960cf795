* ampgen block bench: vamp at the 16 trim codes (range bounds, steps, monotonicity), the replica's and
* typical vdd, replaced by the corner's
.param vdd=3.3
.include ../../build/xschem/ampgen.spice
.include ../../build/xschem/bias.spice
.option method=gear reltol=1e-4

* enop = 1 holds en high for the .op sweep, 0 lets it rise at 2 us
.param code=8 enop=1
.param b0='code - 2*floor(code/2)'
.param b1='floor(code/2) - 2*floor(code/4)'
.param b2='floor(code/4) - 2*floor(code/8)'
.param b3='floor(code/8) - 2*floor(code/16)'

VDDA vdda 0 {vdd}
VSSA vssa 0 0
* vbp from the bias block on its own supplies, so that the supply currents are ampgen's alone
VDDB vddb 0 {vdd}
VSSB vssb 0 0
XBIAS vddb vssb en en_b vbp vbpc vbn vbnc bias
CWP vbp 0 40f
.nodeset v(vbp)={vdd-1.1} v(vbn)=0.9
* en, en_b and the trim code from level shifters, 1 kOhm and 2 ns edges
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
* clock driver load from 40 us, 0.6 pC an edge, more than the present chopper draws
ILA vamp 0 PULSE(0 30u 40u 5n 5n 15n 10u)
ILB vamp 0 PULSE(0 30u 45u 5n 5n 15n 10u)

.control
* THE 16 CODES, EN HIGH
let vamps = vector(16)
let k = 0
while k lt 16
  alterparam code = $&k
  reset
  op
  let vamps[k] = v(vamp)
  if k eq 8
    let tmp = v(xdut.d)
    set vsg_rep = $&tmp
    let tmp = abs(@n.xdut.xmr1.nsg13_hv_pmos[vth])
    set vth_rep = $&tmp
    let tmp = v(vamp) - v(xdut.g)
    set vsg_fol = $&tmp
    let tmp = 4*abs(@n.xdut.xmr1.nsg13_hv_pmos[ids])*1e6
    set irep = $&tmp
  end
  if k eq 15
    * saturation margins at the top code
    let tmp = (@n.xdut.xmf1.nsg13_hv_pmos[vds] - @n.xdut.xmf1.nsg13_hv_pmos[vdss])*1e3
    set msrc = $&tmp
    let tmp = (@n.xdut.xmfo.nsg13_hv_pmos[vds] - @n.xdut.xmfo.nsg13_hv_pmos[vdss])*1e3
    set mfol = $&tmp
    let tmp = abs(@n.xdut.xmf1.nsg13_hv_pmos[ids])*1e6
    set ifol15 = $&tmp
  end
  if k eq 0
    let tmp = abs(@n.xdut.xmf1.nsg13_hv_pmos[ids])*1e6
    set ifol0 = $&tmp
  end
  let k = k + 1
end
let k = 0
while k lt 16
  let vv = vamps[k]
  set kk = $&k
  if k lt 10
    echo "vamp_c0{$kk}_v = $&vv"
  else
    echo "vamp_c{$kk}_v = $&vv"
  end
  let k = k + 1
end
* bounds (R20), code 0 for R_on <= 3 kOhm (0.93 vamp >= 1.45 V) and code 15 for 0.3 V of headroom
let lim_lo = 1.56
let lim_hi = v(vdda) - 0.3
let steps = vamps[1,15] - vamps[0,14]
let mono = 1
let smin = 1
let smax = 0
let k = 0
while k lt 15
  let st = steps[k]
  if st le 0
    let mono = 0
  end
  if st lt smin
    let smin = st
  end
  if st gt smax
    let smax = st
  end
  let k = k + 1
end
let step_mv = (vamps[15] - vamps[0])/15*1e3
let step_min_mv = smin*1e3
let step_max_mv = smax*1e3
let c00 = vamps[0]
let c15 = vamps[15]
let margin_lo_mv = (c00 - lim_lo)*1e3
let margin_hi_mv = (lim_hi - c15)*1e3
let ifol_ratio = $ifol15/$ifol0
echo "monotonic = $&mono"
echo "step_mv = $&step_mv"
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "margin_c00_mv = $&margin_lo_mv"
echo "margin_c15_mv = $&margin_hi_mv"
echo "vsg_rep_v = $vsg_rep"
echo "vth_rep_v = $vth_rep"
echo "vsg_fol_v = $vsg_fol"
echo "irep_c08_ua = $irep"
echo "sat_src_c15_mv = $msrc"
echo "sat_fol_c15_mv = $mfol"
echo "ifol_c15_c00 = $&ifol_ratio"
* Keep the flags as variables, since the vectors go with this plot.
let tmp = c00 ge lim_lo
set ok_lo = $&tmp
let tmp = c15 le lim_hi
set ok_hi = $&tmp
set ok_mono = $&mono
* TRANSIENTS AT CODES 8 AND 15
alterparam enop = 0
foreach c 8 15
  alterparam code = $c
  reset
  save vamp xdut.tp15 xdut.d xdut.g i(VDDA) i(VSSA)
  tran 5n 80u
  meas tran idd avg i(VDDA) from=60u to=80u
  meas tran ioffd avg i(VDDA) from=1u to=2u
  meas tran ioffs avg i(VSSA) from=1u to=2u
  meas tran voffa max v(vamp) from=1u to=2u
  meas tran vofft max v(xdut.tp15) from=1u to=2u
  meas tran voffd max v(xdut.d) from=1u to=2u
  meas tran voffg max v(xdut.g) from=1u to=2u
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
  let voff = max(max(voffa, vofft), max(voffd, voffg))*1e3
  let tampu = (tamp - 2u)*1e6
  echo "ripple_c{$c}_mv = $&ripple"
  echo "droop_c{$c}_mv = $&droop"
  echo "idd_c{$c}_ua = $&iddu"
  echo "t_amp_c{$c}_us = $&tampu"
  if $c eq 8
    set droop8 = $&droop
    set idd8 = $&iddu
    set ioff8 = $&ioff
    set voff8 = $&voff
  else
    set droop15 = $&droop
    set idd15 = $&iddu
    set ioff15 = $&ioff
    set voff15 = $&voff
  end
end
let droop_mv = max($droop8, $droop15)
let idd_ua = max($idd8, $idd15)
let ioff_na = max($ioff8, $ioff15)
let voff_mv = max($voff8, $voff15)
echo "droop_mv = $&droop_mv"
echo "idd_ua = $&idd_ua"
echo "ioff_na = $&ioff_na"
echo "voff_mv = $&voff_mv"
* CHECKS
let ok_sat = ($msrc gt 0) & ($mfol gt 0)
let ok_life = ($irep gt 2) & ($irep lt 3)
let ok_droop = droop_mv le 50
let ok_idd = idd_ua le 15
let ok_off = (ioff_na le 5) & (voff_mv le 10)
let checks_ok = $ok_lo & $ok_hi & $ok_mono & ok_sat & ok_life & ok_droop & ok_idd & ok_off
echo "checks_ok = $&checks_ok"
if checks_ok eq 0
  echo "Error: ampgen checks failed: code 0 >= 1.56 V $ok_lo, code 15 <= vdda - 0.3 V $ok_hi, monotonic $ok_mono, saturated $&ok_sat, replica current $&ok_life, droop $&ok_droop, supply $&ok_idd, shutdown $&ok_off"
  quit 1
end
.endc
.end

clkdrv block bench: break-before-make gaps on ca/cb and (a few ns) on p1_b/p2_b, edges, currents
* typical supplies, replaced by the corner's, and ampgen's level (1.4 to 2.8 V)
.param vdd=3.3 vddd=1.2
.param vampv=2.1
.include ../../build/xschem/clkdrv.spice

.option method=gear reltol=1e-4

Vdda vdda 0 {vdd}
Vssa vssa 0 0

* vamp through ampgen's 20 kOhm output, with its 4 pF cmim reservoir
Vamp vamps 0 {vampv}
Ramp vamps vamp 20k
Xcres vamp vssa cap_cmim w=51.6e-6 l=51.6e-6 m=1

* inputs as the level shifters drive them, 2 ns edges through 1 kOhm
* chop_en rising at 15 us while ck is low, ck at 100 kHz from 20 us
Vce  cei  0 PULSE(0 {vdd} 15u 2n 2n 1 2)
Vceb cebi 0 PULSE({vdd} 0 15u 2n 2n 1 2)
Vck  cki  0 PULSE(0 {vdd} 20u 2n 2n {5u-2n} 10u)
Vckb ckbi 0 PULSE({vdd} 0 20u 2n 2n {5u-2n} 10u)
Rce  cei  chop_en   1k
Rceb cebi chop_en_b 1k
Rck  cki  ck        1k
Rckb ckbi ck_b      1k

X1 vdda vssa vamp ck ck_b chop_en chop_en_b ca cb p1 p1_b p2 p2_b clkdrv

* input chopper load, 150 fF coupling to a switch gate and 50 fF to ground
Vg  vg1 0 1
Xcca ca gta cap_cmim w=10e-6 l=10e-6 m=1
Rga gta vg1 1meg
Cca ca 0 50f
Xccb cb gtb cap_cmim w=10e-6 l=10e-6 m=1
Rgb gtb vg1 1meg
Ccb cb 0 50f
* output chopper gates, 100 fF each
Cp1  p1   0 100f
Cp1b p1_b 0 100f
Cp2  p2   0 100f
Cp2b p2_b 0 100f

.control
save v(ck) v(ca) v(cb) v(p1_b) v(p2_b) v(p1) v(p2) v(vamp) v(vdda) i(Vdda) i(Vamp)
tran 0.5n 52u 0 2n
meas tran vsup avg v(vdda) from=1u to=14u
meas tran vam avg v(vamp) from=1u to=14u
let hv = vam/2
let hd = vsup/2
let lo10 = 0.1*vam
let hi90 = 0.9*vam
* rest and first edge, ca falling first and cb staying high until ck rises
meas tran ca_rest min v(ca) from=5u to=14.9u
meas tran cb_rest min v(cb) from=5u to=14.9u
let t_ca1 = 1
meas tran t_ca1 when v(ca)=$&hv fall=1 td=14u
meas tran cb_pre min v(cb) from=14u to=19.9u
let first_edge_ok = (ca_rest gt 0.9*vam) & (cb_rest gt 0.9*vam) & (cb_pre gt 0.9*vam) & (t_ca1 gt 15u) & (t_ca1 lt 16u)
* the six transitions from 20 us to 45 us
let gaps = vector(6)
let ovl = vector(6)
let dout = vector(6)
let din = vector(6)
let inside = vector(6)
let edges = vector(6)
let k = 0
while k lt 6
  let t0 = 20u + k*5u - 10n
  let tr_out = 1
  let tr_in = 1
  let tp_on = 1
  let tp_off = 1
  let e1 = 1
  let e2 = 1
  let par = k - 2*floor(k/2)
  if par eq 0
*   ck rising, ca out then cb in, p1_b up then p2_b down
    meas tran tr_out when v(ca)=$&hv rise=1 td=$&t0
    meas tran tr_in  when v(cb)=$&hv fall=1 td=$&t0
    meas tran tp_on  when v(p2_b)=$&hd fall=1 td=$&t0
    meas tran tp_off when v(p1_b)=$&hd rise=1 td=$&t0
    meas tran e1 trig v(ca) val=$&lo10 rise=1 td=$&t0 targ v(ca) val=$&hi90 rise=1 td=$&t0
    meas tran e2 trig v(cb) val=$&hi90 fall=1 td=$&t0 targ v(cb) val=$&lo10 fall=1 td=$&t0
  else
*   ck falling, cb out then ca in, p2_b up then p1_b down
    meas tran tr_out when v(cb)=$&hv rise=1 td=$&t0
    meas tran tr_in  when v(ca)=$&hv fall=1 td=$&t0
    meas tran tp_on  when v(p1_b)=$&hd fall=1 td=$&t0
    meas tran tp_off when v(p2_b)=$&hd rise=1 td=$&t0
    meas tran e1 trig v(cb) val=$&lo10 rise=1 td=$&t0 targ v(cb) val=$&hi90 rise=1 td=$&t0
    meas tran e2 trig v(ca) val=$&hi90 fall=1 td=$&t0 targ v(ca) val=$&lo10 fall=1 td=$&t0
  end
  let tck = t0 + 10n
  let gaps[k] = tr_in - tr_out
  let ovl[k] = tp_on - tp_off
  let dout[k] = tr_out - tck
  let din[k] = tr_in - tck
  let inside[k] = (tp_off gt tr_out) & (tp_on lt tr_in)
  let edges[k] = (e1 gt e2)*e1 + (e1 le e2)*e2
  let k = k + 1
end
* skew, ca's delays against cb's
let sk_out = abs(dout[0] + dout[2] + dout[4] - dout[1] - dout[3] - dout[5])/3
let sk_in = abs(din[0] + din[2] + din[4] - din[1] - din[3] - din[5])/3
let gap_ns = 1e9*vecmin(gaps)
let gap_max_ns = 1e9*vecmax(gaps)
let pgap_min_ns = 1e9*vecmin(ovl)
let pgap_max_ns = 1e9*vecmax(ovl)
let edge_ns = 1e9*vecmax(edges)
let skew_ns = 1e9*((sk_out gt sk_in)*sk_out + (sk_out le sk_in)*sk_in)
let inside_gap = vecmin(inside)
* both output-chopper phases on would bridge o1 to x
let both_on = (v(p1_b) lt hd) & (v(p2_b) lt hd)
let both_on_max = vecmax(both_on)
let never_both_on = 1 - both_on_max
meas tran i_dd avg i(Vdda) from=30u to=50u
meas tran i_am avg i(Vamp) from=30u to=50u
let idd_ua = -1e6*i_dd
let iamp_ua = -1e6*i_am
print gap_ns gap_max_ns pgap_min_ns pgap_max_ns edge_ns skew_ns first_edge_ok inside_gap never_both_on idd_ua iamp_ua
.endc
.end

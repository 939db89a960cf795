* seq_cosim_tb: the wake-up sequencer through d_cosim (netlist seq_a), at vddd levels.

.param vddd=1.2
.param trim_code=8

* needs build/rtl/seq.vvp from make rtl
.include $ROOT/netlist/seq_cosim.spice

vvddd vddd 0 {vddd}
vvssd vssd 0 0

* clk 200 kHz, 50 % duty
vclk clk_s 0 PULSE(0 {vddd} 0 1n 1n {2.5u-1n} 5u)
rclk clk_s clk 1k
cclk clk 0 2f
* en just after the clk edge at 10 us, the synchroniser's slow case, and falling at 197 us
* while ck is high, where ck must fall at once
ven en_s 0 PWL(0 0 10.2u 0 {10.2u+1n} {vddd} 197u {vddd} {197u+1n} 0)
ren en_s en 1k
cen en 0 2f
* static trim code, one source a bit
vt0 t0_s 0 {vddd*(floor(trim_code/1)-2*floor(trim_code/2))}
vt1 t1_s 0 {vddd*(floor(trim_code/2)-2*floor(trim_code/4))}
vt2 t2_s 0 {vddd*(floor(trim_code/4)-2*floor(trim_code/8))}
vt3 t3_s 0 {vddd*(floor(trim_code/8)-2*floor(trim_code/16))}
rt0 t0_s trim0 1k
rt1 t1_s trim1 1k
rt2 t2_s trim2 1k
rt3 t3_s trim3 1k
ct0 trim0 0 2f
ct1 trim1 0 2f
ct2 trim2 0 2f
ct3 trim3 0 2f

xseq vddd vssd clk en trim0 trim1 trim2 trim3 bias_en bias_en_b chop_en chop_en_b ck ck_b
+ trim_q0 trim_q0_b trim_q1 trim_q1_b trim_q2 trim_q2_b trim_q3 trim_q3_b ready seq_a

* a level shifter's NMOS gate and its wire on each output
cl1 bias_en 0 5f
cl2 bias_en_b 0 5f
cl3 chop_en 0 5f
cl4 chop_en_b 0 5f
cl5 ck 0 5f
cl6 ck_b 0 5f
cl7 trim_q0 0 5f
cl8 trim_q0_b 0 5f
cl9 trim_q1 0 5f
cl10 trim_q1_b 0 5f
cl11 trim_q2 0 5f
cl12 trim_q2_b 0 5f
cl13 trim_q3 0 5f
cl14 trim_q3_b 0 5f
cl15 ready 0 5f

.control
set num_threads=1
save v(vddd) v(clk) v(en) v(bias_en) v(bias_en_b) v(chop_en) v(chop_en_b) v(ck) v(ck_b)
+ v(trim_q0) v(trim_q0_b) v(trim_q1) v(trim_q1_b) v(trim_q2) v(trim_q2_b) v(trim_q3) v(trim_q3_b)
+ v(ready)
tran 1n 210u 0 20n

let vd = v(vddd)[0]
let vth = vd/2
* ck period (clk / 2)
let tper = 10u

* EDGES FROM EN'S RISE
meas tran t_en when v(en)=$&vth rise=1
meas tran t_enf when v(en)=$&vth fall=1
meas tran t_bias when v(bias_en)=$&vth rise=1
meas tran t_chop when v(chop_en)=$&vth rise=1
meas tran t_ckr when v(ck)=$&vth rise=1
meas tran t_rdy when v(ready)=$&vth rise=1
let t_bias_en_us = (t_bias - t_en)*1e6
let t_chop_en_us = (t_chop - t_en)*1e6
let t_ck_first_us = (t_ckr - t_en)*1e6
let t_ready_us = (t_rdy - t_en)*1e6
let chop_lead_us = (t_ckr - t_chop)*1e6

* CK PULSES WHILE EN IS HIGH
let ckv = v(ck)
let tv = time
let n = length(tv)
let i = 1
let ck_pulses = 0
let ck_short_pulses = 0
let ck_min_high_us = 1e3
let ck_min_low_us = 1e3
let t_lastr = -1
let t_lastf = -1
while i < n
  let a = ckv[i-1]
  let b = ckv[i]
  if (a lt vth) and (b ge vth)
    let tc = tv[i-1] + (vth-a)*(tv[i]-tv[i-1])/(b-a)
    let ck_pulses = ck_pulses + 1
    if (t_lastf gt 0) and (tc lt t_enf)
      let w = (tc - t_lastf)*1e6
      if w lt ck_min_low_us
        let ck_min_low_us = w
      end
      if w lt 0.45*tper*1e6
        let ck_short_pulses = ck_short_pulses + 1
      end
    end
    let t_lastr = tc
  end
  if (a ge vth) and (b lt vth)
    let tc = tv[i-1] + (vth-a)*(tv[i]-tv[i-1])/(b-a)
    if (t_lastr gt 0) and (tc lt t_enf)
      let w = (tc - t_lastr)*1e6
      if w lt ck_min_high_us
        let ck_min_high_us = w
      end
      if w lt 0.45*tper*1e6
        let ck_short_pulses = ck_short_pulses + 1
      end
    end
    let t_lastf = tc
  end
  let i = i + 1
end

* TRIM READ BACK
meas tran q0 find v(trim_q0) at=100u
meas tran q1 find v(trim_q1) at=100u
meas tran q2 find v(trim_q2) at=100u
meas tran q3 find v(trim_q3) at=100u
let trim_q_code = (q0 gt vth) + 2*(q1 gt vth) + 4*(q2 gt vth) + 8*(q3 gt vth)

* CLEAR, 10 NS AFTER EN FALLS
* Preset to vth, which fails both tests, since a failed measure keeps the old value.
let tclr = t_enf + 10n
let clear_ok = 1
foreach s bias_en chop_en ck ready trim_q0 trim_q1 trim_q2 trim_q3
  let vv = vth
  meas tran vv find v($s) at=$&tclr
  if vv gt 0.1*vd
    let clear_ok = 0
  end
end
foreach s bias_en_b chop_en_b ck_b trim_q0_b trim_q1_b trim_q2_b trim_q3_b
  let vv = vth
  meas tran vv find v($s) at=$&tclr
  if vv lt 0.9*vd
    let clear_ok = 0
  end
end

* UNKNOWN OUTPUTS AND COMPLEMENTS
* An unknown output shows as vddd/2.
let unknown_outputs = 0
let complement_errors = 0
foreach tsm 1u 11u 13u 56u 101u 196u 198u 205u 209u
  foreach s bias_en chop_en ck ready trim_q0 trim_q1 trim_q2 trim_q3
    let vv = vth
    meas tran vv find v($s) at=$tsm
    if (vv gt 0.1*vd) and (vv lt 0.9*vd)
      let unknown_outputs = unknown_outputs + 1
    end
  end
  foreach s bias_en chop_en ck trim_q0 trim_q1 trim_q2 trim_q3
    let vv = vth
    let vb = vth
    meas tran vv find v($s) at=$tsm
    meas tran vb find v({$s}_b) at=$tsm
    if (vb gt 0.1*vd) and (vb lt 0.9*vd)
      let unknown_outputs = unknown_outputs + 1
    end
    if abs(vv + vb - vd) gt 0.1*vd
      let complement_errors = complement_errors + 1
    end
  end
end

echo "vddd_v = $&vd"
echo "t_bias_en_us = $&t_bias_en_us"
echo "t_chop_en_us = $&t_chop_en_us"
echo "t_ck_first_us = $&t_ck_first_us"
echo "t_ready_us = $&t_ready_us"
echo "chop_lead_us = $&chop_lead_us"
echo "ck_pulses = $&ck_pulses"
echo "ck_short_pulses = $&ck_short_pulses"
echo "ck_min_high_us = $&ck_min_high_us"
echo "ck_min_low_us = $&ck_min_low_us"
echo "trim_q_code = $&trim_q_code"
echo "clear_ok = $&clear_ok"
echo "unknown_outputs = $&unknown_outputs"
echo "complement_errors = $&complement_errors"
.endc

.end

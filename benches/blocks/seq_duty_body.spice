* Body of the clk duty benches, the deck sets duty

.param vddd=1.2

* needs build/rtl/seq.vvp from make rtl
.include $ROOT/netlist/seq_cosim.spice

vvddd vddd 0 {vddd}
vvssd vssd 0 0

* Give clk 0.1 ns edges, since the adc_bridge passes a crossing up to one edge time late
* (1 ns edges read 0.19 ns of duty error that is not in the design).
vclk clk_s 0 PULSE(0 {vddd} 0 100p 100p {duty*5u-100p} 5u)
rclk clk_s clk 1k
cclk clk 0 2f
ven en_s 0 PWL(0 0 10.2u 0 {10.2u+1n} {vddd})
ren en_s en 1k
cen en 0 2f
* trim code 0
rt0 vssd trim0 1k
rt1 vssd trim1 1k
rt2 vssd trim2 1k
rt3 vssd trim3 1k
ct0 trim0 0 2f
ct1 trim1 0 2f
ct2 trim2 0 2f
ct3 trim3 0 2f

xseq vddd vssd clk en trim0 trim1 trim2 trim3 bias_en bias_en_b chop_en chop_en_b ck ck_b
+ trim_q0 trim_q0_b trim_q1 trim_q1_b trim_q2 trim_q2_b trim_q3 trim_q3_b ready seq_a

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
save v(vddd) v(clk) v(en) v(chop_en) v(ck)
tran 1n 300u 0 20n

let vd = v(vddd)[0]
let vth = vd/2

* CLK'S APPLIED DUTY, ITS FIFTH PERIOD
meas tran t_clkr when v(clk)=$&vth rise=5
meas tran t_clkf when v(clk)=$&vth fall=5
let clk_duty_pct = (t_clkf - t_clkr)/5u*100

* CK PERIODS
* a period is a rise, its fall and the next rise
let ckv = v(ck)
let tv = time
let n = length(tv)
let i = 1
let ck_pulses = 0
let sum_high = 0
let sum_low = 0
let err_max = 0
let t_r = -1
let t_f = -1
while i < n
  let a = ckv[i-1]
  let b = ckv[i]
  if (a lt vth) and (b ge vth)
    let tc = tv[i-1] + (vth-a)*(tv[i]-tv[i-1])/(b-a)
    if (t_r gt 0) and (t_f gt t_r)
      let th = t_f - t_r
      let tl = tc - t_f
      let ck_pulses = ck_pulses + 1
      let sum_high = sum_high + th
      let sum_low = sum_low + tl
      if abs(th - tl) gt err_max
        let err_max = abs(th - tl)
      end
    end
    let t_r = tc
  end
  if (a ge vth) and (b lt vth) and (t_r gt 0)
    let t_f = tv[i-1] + (vth-a)*(tv[i]-tv[i-1])/(b-a)
  end
  let i = i + 1
end

echo "vddd_v = $&vd"
echo "clk_duty_pct = $&clk_duty_pct"
echo "ck_pulses = $&ck_pulses"
if ck_pulses ge 10
  let ck_high_us = sum_high/ck_pulses*1e6
  let ck_low_us = sum_low/ck_pulses*1e6
  let ck_duty_err_ns = floor(err_max*1e12 + 0.5)/1e3
  echo "ck_high_us = $&ck_high_us"
  echo "ck_low_us = $&ck_low_us"
else
  let ck_duty_err_ns = 1e6
end
echo "ck_duty_err_ns = $&ck_duty_err_ns"
.endc

.end

lshift block bench: vddd to vdda level shifter, delays, skew, quiescent current
* typical supplies, replaced by the corner's
.param vdd=3.3 vddd=1.2
.include ../../build/xschem/lshift.spice

.option method=gear reltol=1e-4

Vdda vdda 0 {vdd}
Vssa vssa 0 0

* sequencer outputs, 0.2 ns edges through the cell's 1 kOhm
* two periods at 100 kHz, then in high over 22-47 us and low after it
.param te=0.2n
Vin  ini  0 PWL(0 0 2u 0 {2u+te} {vddd} 7u {vddd} {7u+te} 0 12u 0 {12u+te} {vddd}
+ 17u {vddd} {17u+te} 0 22u 0 {22u+te} {vddd} 47u {vddd} {47u+te} 0)
Vinb inbi 0 PWL(0 {vddd} 2u {vddd} {2u+te} 0 7u 0 {7u+te} {vddd} 12u {vddd} {12u+te} 0
+ 17u 0 {17u+te} {vddd} 22u {vddd} {22u+te} 0 47u 0 {47u+te} {vddd})
Rin  ini  in   1k
Rinb inbi in_b 1k

X1 vdda vssa in in_b out out_b lshift

* R7 strength check on two more copies, n2 held at 0 V (load PMOS on) and n1 at vdda/2
* X2's pull-down on and X3's off, so pd_ratio is I(pull-down)/I(load)
Vdda2 vdda2 0 {vdd}
Vhi   vhi   0 {vddd}
X2 vdda2 vssa vhi vssa o2 o2b lshift
X3 vdda2 vssa vssa vssa o3 o3b lshift
Vn2_2 x2.n2 0 0
Vn2_3 x3.n2 0 0
Vn1_2 x2.n1 0 {vdd/2}
Vn1_3 x3.n1 0 {vdd/2}

* next stage, up to 0.3 pF on each output
Cout  out   0 0.3p
Coutb out_b 0 0.3p

.control
save v(in) v(in_b) v(out) v(out_b) v(vdda) i(Vdda) i(Vn1_2) i(Vn1_3)
tran 0.1n 72u 0 20n
* Preset each measure to a failing value, since a failed measure keeps its old one.
let t_r = 1
let t_f = 1
let tb_f = 1
let tb_r = 1
meas tran vsup avg v(vdda) from=0 to=1u
meas tran vin_hi max v(in) from=2u to=7u
let hin = vin_hi/2
let hout = vsup/2
* edges of the second period
meas tran t_r  trig v(in) val=$&hin rise=2 targ v(out)   val=$&hout rise=2
meas tran t_f  trig v(in) val=$&hin fall=2 targ v(out)   val=$&hout fall=2
meas tran tb_f trig v(in) val=$&hin rise=2 targ v(out_b) val=$&hout fall=2
meas tran tb_r trig v(in) val=$&hin fall=2 targ v(out_b) val=$&hout rise=2
meas tran i_x2 avg i(Vn1_2) from=0 to=1u
meas tran i_x3 avg i(Vn1_3) from=0 to=1u
* static windows
meas tran i_hi avg i(Vdda) from=25u to=45u
meas tran i_lo avg i(Vdda) from=50u to=70u
meas tran o_hi  min v(out)   from=25u to=45u
meas tran ob_hi max v(out_b) from=25u to=45u
meas tran o_lo  max v(out)   from=50u to=70u
meas tran ob_lo min v(out_b) from=50u to=70u
let delay_rise_ns = 1e9*max(t_r, tb_f)
let delay_fall_ns = 1e9*max(t_f, tb_r)
let skew_ns = 1e9*abs(t_r - t_f)
let skew_b_ns = 1e9*abs(tb_f - tb_r)
let pd_ratio = (i_x2 - i_x3)/(-i_x3)
let iq_na = 1e9*max(abs(i_hi), abs(i_lo))
* every edge within 1 us, static states within 10 % of the rails
let ok_lvl = (o_hi gt 0.9*vsup) & (ob_hi lt 0.1*vsup) & (o_lo lt 0.1*vsup) & (ob_lo gt 0.9*vsup)
let works = ok_lvl & (delay_rise_ns lt 1000) & (delay_fall_ns lt 1000)
print delay_rise_ns delay_fall_ns skew_ns skew_b_ns iq_na pd_ratio works
.endc
.end

stability: phase margin of the gain-100 loop into 10 pF, choppers static (phase A forced on ga)
.include ../netlist/opamp.spice
.include gainnet.spice
.include trim_code.spice
.param code={trim_code}
.param vcm=1.0 dv_force=1.6
.param force_gb=0 rest=0
.include rig_static.spice
ven enh 0 {vdd}
venb enbh 0 0
vin inp 0 {vcm}
vcm ref 0 {vcm}
* loop broken at out, 1 MH carrying the DC and 1 F injecting the test signal
lbreak out net 1e6
cinj net inj 1
vinj inj 0 dc 0 ac 1
xnet net inn ref 0 gainnet
cload out 0 10p
* gmin stepping from the start (noopiter), since a plain Newton pass accepted points that are no solution
.option reltol=1e-6 vntol=1e-9 noopiter
.control
op
let vout_op = v(out)
let vcm_op = v(ref)
* the .op must be a solution
let kcl_uv = abs(v(inn) - v(ref) - (v(net) - v(ref))/100)*1e6
let force_mv = max(abs(v(ga) - v(fa)), abs(v(gb) - v(fb)))*1e3
* Check the break's DC equation too, since ngspice's transient fallback leaves net far from out.
let break_uv = abs(v(out) - v(net))*1e6
echo "out_op_v = $&vout_op"
echo "op_kcl_uv = $&kcl_uv"
echo "op_force_mv = $&force_mv"
echo "op_break_uv = $&break_uv"
ac dec 20 10 100meg
* loop gain, L(0) > 0 for negative feedback (R9)
let lg = -v(out)/v(net)
let lgdb = db(lg)
let lgph = 180/pi*cph(lg)
meas ac l0_db find lgdb at=10
let lgre = real(lg)
meas ac l0_re find lgre at=10
meas ac fc_hz when lgdb=0
meas ac ph_c find lgph when lgdb=0
if (op1.kcl_uv gt 20) | (op1.force_mv gt 1) | (op1.break_uv gt 20)
  echo "stability: no figure: the .op is no solution (network, forcing or break off)"
else
if (l0_re gt 0) & (abs(op1.vout_op - op1.vcm_op) lt 0.1)
  let pm = 180 + ph_c
  echo "l0_db = $&l0_db"
  let fck = fc_hz/1000
  echo "crossover_khz = $&fck"
  echo "pm_deg = $&pm"
else
  echo "stability: no figure: the loop is not negative at low frequency, or out is off V_cm at .op"
end
end
rusage all
.endc

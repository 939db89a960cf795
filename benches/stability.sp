stability: phase margin of the gain-100 loop into 10 pF, choppers static (phase A forced on ga)
* .ac with the loop broken at out: a 1 MH inductor carries out's DC to the network's top (net),
* and a 1 F capacitor injects the test signal there. L(f) = -v(out)/v(net) is the loop gain:
* negative feedback needs L(0) > 0 (T(0) = -L(0) < 0; design review R9), and pm_deg = 180 +
* phase(L) where abs(L) = 1. The out node keeps its 10 pF load; the network loads net.
* The .op has no .nodeset (R15); it is solved and checked as in the noise bench (gmin stepping from
* the start, reltol 1e-6, vntol 1 nV; the network's equation at inn within 20 uV and the forcing
* resistors' ends within 1 mV, out and net equal across the break within 20 uV, or no figure).
* .ac 20 points a decade.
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
lbreak out net 1e6
cinj net inj 1
vinj inj 0 dc 0 ac 1
xnet net inn ref 0 gainnet
cload out 0 10p
.option reltol=1e-6 vntol=1e-9 noopiter
.control
op
let vout_op = v(out)
let vcm_op = v(ref)
let kcl_uv = abs(v(inn) - v(ref) - (v(net) - v(ref))/100)*1e6
let force_mv = max(abs(v(ga) - v(fa)), abs(v(gb) - v(fb)))*1e3
* the break's own DC equation: ngspice's transient fallback leaves net far from out (make least-gain)
let break_uv = abs(v(out) - v(net))*1e6
echo "out_op_v = $&vout_op"
echo "op_kcl_uv = $&kcl_uv"
echo "op_force_mv = $&force_mv"
echo "op_break_uv = $&break_uv"
ac dec 20 10 100meg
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

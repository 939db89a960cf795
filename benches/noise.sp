noise: input-referred thermal noise floor at the chopping frequency, choppers static
.include ../netlist/opamp.spice
.include gainnet.spice
.include trim_code.spice
.param code={trim_code}
.param vcm=1.0 dv_force=1.6 force_gb=0 rest=0
.include rig_static.spice
ven enh 0 {vdd}
venb enbh 0 0
* 0 Ohm source (R6)
vin inp 0 dc {vcm} ac 1
vcm ref 0 {vcm}
xnet out inn ref 0 gainnet
cload out 0 10p
* Solve by gmin stepping from the start (noopiter) at reltol 1e-5 and vntol 1 nV. A plain Newton
* pass or reltol 1e-4 accepted points that are no solution, and at 1e-6 gmin stepping gave up at slow.
.option reltol=1e-5 vntol=1e-9 noopiter
.control
op
let vout_op = v(out)
let vcm_op = v(ref)
let kcl_uv = abs(v(inn) - v(ref) - (v(out) - v(ref))/100)*1e6
let force_mv = max(abs(v(ga) - v(fa)), abs(v(gb) - v(fb)))*1e3
echo "out_op_v = $&vout_op"
echo "op_kcl_uv = $&kcl_uv"
echo "op_force_mv = $&force_mv"
ac dec 5 100 10k
let acl = real(v(out))
meas ac gcl find acl at=1k
let aci = imag(v(out))
meas ac gcl_im find aci at=10k
* Estimate the chopped floor by the static circuit's at 100 kHz, since ngspice has no periodic
* noise analysis.
noise v(out) vin lin 2 100k 101k
setplot noise1
let vnn = inoise_spectrum[0]*1e9
let von = onoise_spectrum[0]*1e9
echo "vn_out_nv = $&von"

* the .op must be a solution
if (op1.kcl_uv gt 20) | (op1.force_mv gt 1)
  echo "noise: no figure: the .op is no solution (network or forcing off)"
else
* Feedback must be negative (R9). A positive-feedback balance point gives the same out and gain
* magnitude, but its closed-loop phase leads at 10 kHz.
if (abs(op1.vout_op - op1.vcm_op) lt 0.1) & (abs(ac1.gcl - 100) lt 5) & (ac1.gcl_im lt 0)
  echo "vn_nv = $&vnn"
else
  echo "noise: no figure: feedback is not negative (out at .op, gain at 1 kHz or phase at 10 kHz off)"
end
end
rusage all
.endc

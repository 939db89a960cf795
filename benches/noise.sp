noise: input-referred thermal noise floor at the chopping frequency, choppers static
* .noise of the closed gain-100 loop (network Rg = 1 rhigh unit, Rf = 99 units; design review R6)
* with a 0 Ohm source at inp and phase A forced on ga through a 10 MOhm noiseless resistor (R9).
* An estimate: ngspice has no periodic noise analysis and its devices are silent in transient, so
* the chopped circuit's floor is taken as the static circuit's at 100 kHz, the chopping frequency.
* Negative feedback is asserted (R9): out within 0.1 V of V_cm at .op (the static phase is not
* chopped, so its offset is not removed), a closed-loop gain within 5 % of 100 at 1 kHz, and a
* closed-loop phase that lags at 10 kHz. The .op can also settle on a positive-feedback loop's
* balance point, where out and the gain's magnitude look the same; there the closed loop's pole
* lies in the right half-plane and its phase leads instead.
* One resistor's contribution (Rg) is printed, to show that the kit's resistors make noise.
* The .op has no .nodeset (every node has a DC path, R15). It is solved by gmin stepping from the
* start (noopiter) to reltol 1e-5 and vntol 1 nV (at 1e-6 gmin stepping gave up at slow on the
* extracted core and only ngspice's transient fallback ended, on no solution: design failures,
* entry 38): with ngspice's first plain Newton pass, or with
* reltol 1e-4, it was accepted at points that are no solution (nA of error at the 10 MOhm-forced
* ga, gb and at cm, out off by 30 mV to 1.9 V; a transient from such a point moves away at once).
* So the .op is checked as a solution before any figure: the network's own equation at inn
* (inn = ref + (out - ref)/100, within 20 uV) and the forcing resistors' currents (< 100 pA:
* their ends within 1 mV). Tolerances of the small-signal analyses: reltol 1e-4 is not used by them.
.include ../netlist/opamp.spice
.include gainnet.spice
.include trim_code.spice
.param code={trim_code}
.param vcm=1.0 dv_force=1.6 force_gb=0 rest=0
.include rig_static.spice
ven enh 0 {vdd}
venb enbh 0 0
vin inp 0 dc {vcm} ac 1
vcm ref 0 {vcm}
xnet out inn ref 0 gainnet
cload out 0 10p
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
noise v(out) vin lin 2 100k 101k
setplot noise1
let vnn = inoise_spectrum[0]*1e9
let von = onoise_spectrum[0]*1e9
echo "vn_out_nv = $&von"

if (op1.kcl_uv gt 20) | (op1.force_mv gt 1)
  echo "noise: no figure: the .op is no solution (network or forcing off)"
else
if (abs(op1.vout_op - op1.vcm_op) lt 0.1) & (abs(ac1.gcl - 100) lt 5) & (ac1.gcl_im lt 0)
  echo "vn_nv = $&vnn"
else
  echo "noise: no figure: feedback is not negative (out at .op, gain at 1 kHz or phase at 10 kHz off)"
end
end
rusage all
.endc

* swron: on-resistance of one input-chopper switch against its gate swing; the least vamp that keeps R_on <= 3 kOhm
* The switch as chop_in draws it: four sg13_hv_pmos 1u/0.45u units in parallel, bulk at the common mode
* cm. At rest the clamps hold its gate at cm; ca falling by vamp pulls the gate 0.93 vamp below it (the
* coupling cap against the gate's own load, as ampgen's bench takes it), so V_SG = dV with the source at
* cm and no body effect: R_on depends on the corner alone, not on the common mode.
* Corner: signoff supplies the models and the temperature (the switch has no supply). Only a stretch row
* of benches/crossings.toml reads it: make crossings runs it beside ampgen's bench, whose code 0 must reach
* vamp_min_v at the same crossing.
.param vcm=1.0

Vcm s 0 {vcm}
* 10 mV across the switch: the electrode's signal is small, R_on is the channel's at V_DS ~ 0
Vd  d 0 {vcm-0.01}
Vsg s g 1.45
XM1 d g s s sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XM2 d g s s sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XM3 d g s s sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XM4 d g s s sg13_hv_pmos w=1u l=0.45u ng=1 m=1

.control
* the budget and the coupling divider
let ronmax = 3000
let kswing = 0.93
dc Vsg 0.8 2.8 0.002
let ron = 0.01/abs(i(Vd))
* a failed measure keeps its old value: preset to one that fails any use
let dv_3k = 99
meas dc dv_3k when ron=$&ronmax
meas dc ron_145 find ron at=1.45
let dv_min_v = dv_3k
let vamp_min_v = dv_3k/kswing
let ron_145_kohm = ron_145/1e3
print dv_min_v vamp_min_v ron_145_kohm
.endc
.end

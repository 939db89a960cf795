* swron: on-resistance of one input-chopper switch against its gate swing; the least vamp that keeps R_on <= 3 kOhm
.param vcm=1.0

Vcm s 0 {vcm}
* 10 mV across the switch, its channel near V_DS = 0 as under the electrode's small signal
Vd  d 0 {vcm-0.01}
* With the source at cm and no body effect V_SG is the gate swing, so R_on depends on the corner alone.
Vsg s g 1.45
* chop_in's switch, four units with the bulk at cm (the crossings record checks it against the netlist)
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
* Preset to a value that fails any use, since a failed measure keeps its old one.
let dv_3k = 99
meas dc dv_3k when ron=$&ronmax
meas dc ron_145 find ron at=1.45
let dv_min_v = dv_3k
let vamp_min_v = dv_3k/kswing
let ron_145_kohm = ron_145/1e3
print dv_min_v vamp_min_v ron_145_kohm
.endc
.end

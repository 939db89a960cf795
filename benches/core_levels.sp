core_levels: the levels that the whole IP gives its input core, at .op (closed gain-100 loop, phase A static)
.include ../netlist/opamp.spice
.include gainnet.spice
.include trim_code.spice
.param code={trim_code}
.param vcm=1.0 dv_force=1.6 force_gb=0 rest=0
.include rig_static.spice
ven enh 0 {vdd}
venb enbh 0 0
vin inp 0 {vcm}
vcm ref 0 {vcm}
xnet out inn ref 0 gainnet
cload out 0 10p
* gmin stepping from the start (noopiter), since a plain Newton pass accepted points that are no solution
.option reltol=1e-6 vntol=1e-9 noopiter
.control
set num_threads=1
op
* the .op must be a solution
let kcl_uv = abs(v(inn) - v(ref) - (v(out) - v(ref))/100)*1e6
let force_mv = max(abs(v(ga) - v(fa)), abs(v(gb) - v(fb)))*1e3
* levels that the core bench copies
let d1 = v(xop.d1)
let d2 = v(xop.d2)
let vsg_bp = v(vdda) - v(xop.vbp)
let vsg_bpc = v(vdda) - v(xop.vbpc)
let vamp = v(xop.vamp)
let tail = v(xop.xfront.tail)
echo "op_kcl_uv = $&kcl_uv"
echo "op_force_mv = $&force_mv"
if (kcl_uv gt 20) | (force_mv gt 1)
  echo "core_levels: no figure: the .op is no solution (network or forcing off)"
else
  echo "d1_v = $&d1"
  echo "d2_v = $&d2"
  echo "vsg_vbp_v = $&vsg_bp"
  echo "vsg_vbpc_v = $&vsg_bpc"
  echo "vamp_v = $&vamp"
  echo "tail_v = $&tail"
end
.endc
.end

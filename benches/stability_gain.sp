stability_gain: the stability bench's loop at closed-loop gain {gain} (1, 2, 5, 10, 20 or 100) into 10 pF, choppers static (phase A forced on ga)
.include ../netlist/opamp.spice
.include gainnet.spice
.include gainnet_g.spice
.include trim_code.spice
.param code={trim_code}
.param vcm=1.0 dv_force=1.6
.param force_gb=0 rest=0
* ophelp 1 solves the .op by source stepping alone, 2 by Newton from .nodeset lines that stability_gain.py adds
.param gain=100 ophelp=0
.csparam gain={gain}
.csparam ophelp={ophelp}
.include rig_static.spice
ven enh 0 {vdd}
venb enbh 0 0
vin inp 0 {vcm}
vcm ref 0 {vcm}
lbreak out brk 1e6
cinj net inj 1
vinj inj 0 dc 0 ac 1
* the double injection's sources at the same break, idle until the control block uses them
vtest brk net dc 0 ac 0
itest 0 net dc 0 ac 0
* the follower wires net to inn through a 0 V ammeter
.if (gain == 1)
vwire net inn 0
.elseif (gain == 2)
xnet net inn ref 0 gainnet_g2
.elseif (gain == 5)
xnet net inn ref 0 gainnet_g5
.elseif (gain == 10)
xnet net inn ref 0 gainnet_g10
.elseif (gain == 20)
xnet net inn ref 0 gainnet_g20
.elseif (gain == 100)
xnet net inn ref 0 gainnet
.endif
cload out 0 10p
.option reltol=1e-6 vntol=1e-9 noopiter
.control
if (gain ne 1) & (gain ne 2) & (gain ne 5) & (gain ne 10) & (gain ne 20) & (gain ne 100)
  echo "Error: stability_gain has no network for gain $&gain"
  quit 1
end
if ophelp eq 1
  optran 0 0 1 0 1e-6 0
end
if ophelp eq 2
  optran 1 1 1 0 1e-6 0
end
op
set filetype=ascii
write op_point.raw
let vout_op = v(out)
let vcm_op = v(ref)
* the network's equation at inn, or for the follower its wire's current as on 2.475 kOhm
if gain eq 1
  let kcl_uv = abs(i(vwire))*2.475e3*1e6
else
  let kcl_uv = abs(v(inn) - v(ref) - (v(net) - v(ref))/gain)*1e6
end
let force_mv = max(abs(v(ga) - v(fa)), abs(v(gb) - v(fb)))*1e3
* Check the break's DC equation too, since ngspice's transient fallback leaves net near 0 V with out at a rail.
let break_uv = abs(v(out) - v(net))*1e6
let net_op = v(net)
let inn_op = v(inn)
let ga_op = v(ga)
echo "gain = $&gain"
echo "out_op_v = $&vout_op"
echo "op_kcl_uv = $&kcl_uv"
echo "op_force_mv = $&force_mv"
echo "op_break_uv = $&break_uv"
echo "net_op_v = $&net_op"
echo "inn_op_v = $&inn_op"
echo "ga_op_v = $&ga_op"
ac dec 20 10 1g
let lg = -v(out)/v(net)
let lgdb = db(lg)
let lgph = 180/pi*cph(lg)
wrdata loop_gain.dat lgdb lgph
meas ac l0_db find lgdb at=10
let lgre = real(lg)
meas ac l0_re find lgre at=10
meas ac fc_hz when lgdb=0
meas ac ph_c find lgph when lgdb=0
if (op1.kcl_uv gt 20) | (op1.force_mv gt 1) | (op1.break_uv gt 20)
  echo "stability_gain: no figure: the .op is no solution (network, forcing or break off)"
else
if (l0_re gt 0) & (abs(op1.vout_op - op1.vcm_op) lt 0.1)
  let pm = 180 + ph_c
  echo "op_solved = 1"
  echo "l0_db = $&l0_db"
  let fck = fc_hz/1000
  echo "crossover_khz = $&fck"
  echo "pm_deg = $&pm"
* Middlebrook's double injection at the same point, with the network's load on out,
* T = (Tv Ti - 1)/(Tv + Ti + 2). Only L and C change, so each .ac keeps the .op above.
  alter lbreak = 1e-12
  alter cinj = 1e-20
  alter vinj acmag = 0
  alter vtest acmag = 1
  ac dec 20 10 1g
  let tv = -v(brk)/v(net)
  alter vtest acmag = 0
  alter itest acmag = 1
  ac dec 20 10 1g
  let ti = -i(vtest)/(i(vtest) + 1)
  let td = (ac2.tv*ti - 1)/(ac2.tv + ti + 2)
  let tddb = db(td)
  let tdph = 180/pi*cph(td)
  wrdata loop_gain_di.dat tddb tdph
  meas ac di_l0_db find tddb at=10
  meas ac di_fc_hz when tddb=0
  meas ac di_ph_c find tdph when tddb=0
  let dipm = 180 + di_ph_c
  let difck = di_fc_hz/1000
  echo "di_crossover_khz = $&difck"
  echo "di_pm_deg = $&dipm"
else
  echo "stability_gain: no figure: the loop is not negative at low frequency, or out is off V_cm at .op"
end
end
rusage all
.endc

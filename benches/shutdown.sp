shutdown: analog supply and ground current with en low, network and electrode attached at 1.6 V
.include ../netlist/gwalen.spice
.include gainnet.spice
.include trim_code.spice
.param code={trim_code}
* en held low, V_cm 1.6 V with the network attached, where a low out would drain it (R4)
.param vcm=1.6 t_en=1 t_step=1 emf_a={vcm} emf_b={vcm}
.param src_r=1meg src_c=5p src_cp=5p inn_r=1
* 5 us power-up ramp, since with 2 us the time step collapsed at the enable shifter's latch at fast
.param t_ramp=5u clk_duty=0.5
.include rig.spice
* xtrtol=7 keeps the truncation tolerance, which ngspice otherwise cuts to 1 for co-simulated logic
.option method=gear xtrtol=7 reltol=1e-4 abstol=1e-11
.control
save i(vdda) i(vssa) v(out) v(ref) v(xdut.xop.vamp)
tran 20n 60u 0 100n
* Take the currents from a transient, since a failed .op silently leaves latches metastable.
meas tran idd avg i(vdda) from=40u to=60u
meas tran iss avg i(vssa) from=40u to=60u
meas tran vo avg v(out) from=40u to=60u
meas tran vr avg v(ref) from=40u to=60u
meas tran va max v(xdut.xop.vamp) from=40u to=60u
let ioff = 1e9*max(abs(idd), abs(iss))
* signs of life, out held at V_cm and vamp off
if (abs(vo - vr) lt 0.01) & (va lt 0.2)
  echo "ioff_na = $&ioff"
else
  echo "shutdown: no figure: out is not held at V_cm or vamp is not off"
end
rusage all
.endc

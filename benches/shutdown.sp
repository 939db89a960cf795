shutdown: analog supply and ground current with en low, network and electrode attached at 1.6 V
* Whole IP with en held low (the sequencer clears everything; clk keeps running), the electrode
* and the gain network at V_cm = 1.6 V (design review R4: out must be high impedance, or it drains
* the network). ioff_na = max(abs(I(vdda)), abs(I(vssa))), each averaged over 40-60 us of a
* transient (never from .op). Sign of life: out rests at V_cm within 10 mV (the network holds it)
* and vamp has collapsed below 0.2 V (the blocks are really off).
* Tolerances: gear, reltol 1e-4, abstol 10 pA, xtrtol 7.
.include ../netlist/gwalen.spice
.include gainnet.spice
.include trim_code.spice
.param code={trim_code}
.param vcm=1.6 t_en=1 t_step=1 emf_a={vcm} emf_b={vcm}
.param src_r=1meg src_c=5p src_cp=5p inn_r=1
* A 5 us power-up ramp: with the 2 us of the other benches, ngspice's time step collapsed (1e-19 s)
* at the enable level shifter's latch node 0.76 us into the ramp at the fast corner; 5 us passes.
.param t_ramp=5u clk_duty=0.5
.include rig.spice
.option method=gear xtrtol=7 reltol=1e-4 abstol=1e-11
.control
save i(vdda) i(vssa) v(out) v(ref) v(xdut.xop.vamp)
tran 20n 60u 0 100n
meas tran idd avg i(vdda) from=40u to=60u
meas tran iss avg i(vssa) from=40u to=60u
meas tran vo avg v(out) from=40u to=60u
meas tran vr avg v(ref) from=40u to=60u
meas tran va max v(xdut.xop.vamp) from=40u to=60u
let ioff = 1e9*max(abs(idd), abs(iss))
if (abs(vo - vr) lt 0.01) & (va lt 0.2)
  echo "ioff_na = $&ioff"
else
  echo "shutdown: no figure: out is not held at V_cm or vamp is not off"
end
rusage all
.endc

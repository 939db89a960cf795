* rig_static: the fixture of the static benches (noise, stability, startup), at the opamp level:
* the level shifters' outputs are bench sources at vdda levels through 1 kOhm. The deck drives
* enh/enbh (en and its complement at vdda levels) and sets vcm, code and rest:
*  - rest = 1: the product's rest state (the bias phase): chop_en and ck low. The input chopper's
*    rest devices tie every node (g1 = inp, g2 = inn through MR1, MR2; ga, gb at cm), and CH2/CH3
*    rest in phase A, so the loop is closed (design review R15). No bench forcing.
*  - rest = 0: a static phase A of the running chopper (noise, stability): chop_en high and ck low,
*    so the clock driver holds ca low and cb high, and phase A is forced on ga by pulling it through
*    a 10 MOhm noiseless bench resistor to V_cm - dv_force; gb is held at V_cm, its clamp's off
*    level, through 10 MOhm too (the coupling caps give neither a DC level). force_gb = 1 forces gb
*    instead, only for the R9 check (both benches must then fail: it inverts the first stage).
*    10 MOhm, not 1 GOhm: with 1 GOhm the node's level rested on the switches' and clamps' leakage;
*    being noiseless and above the 255 fF coupling caps' 6 MOhm at 100 kHz, the forcing moves the
*    noise figure by 0.02 nV/rtHz.
* No .nodeset: every node has a DC path (R15).
* vdda: DC at vdd for the .op benches; with rest = 1 (the start-up bench's transient) it ramps up
* from 0 over 2 us, en staying low through the ramp (the pins' power-up rule, R22), and its dc value
* is 0 V so that the transient's operating point at t = 0 is taken at zero supply.
vdda vdda 0 dc {rest ? 0 : vdd} pwl(0 {rest ? 0 : vdd} 2u {vdd})
vssa vssa 0 0
ren enh en 1k
renb enbh en_b 1k
vce ce 0 {rest ? 0 : vdd}
vceb ceb 0 {rest ? vdd : 0}
vck ck 0 0
vckb ckb 0 {vdd}
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
vt0 t0 0 {vdd*b0}
vt0b t0b 0 {vdd*(1-b0)}
vt1 t1 0 {vdd*b1}
vt1b t1b 0 {vdd*(1-b1)}
vt2 t2 0 {vdd*b2}
vt2b t2b 0 {vdd*(1-b2)}
vt3 t3 0 {vdd*b3}
vt3b t3b 0 {vdd*(1-b3)}
xop vdda vssa inp inn out ck ckb ce ceb en en_b t0 t0b t1 t1b t2 t2b t3 t3b ga gb opamp
* rest = 0, force_gb = 0: ga low (phase A), gb at V_cm; force_gb = 1: the reverse. rest = 1: open.
.param rforce={rest ? 1e15 : 10e6}
vforce_a fa 0 {force_gb ? vcm : vcm-dv_force}
vforce_b fb 0 {force_gb ? vcm-dv_force : vcm}
rforce_a ga fa {rforce} noisy=0
rforce_b gb fb {rforce} noisy=0

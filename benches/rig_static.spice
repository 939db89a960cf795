* Static fixture at the opamp level, the level shifters replaced by sources through 1 kOhm
* Every node has a DC path (R15), so there is no .nodeset.
* vdda is 0 V at the operating point when rest = 1 and ramps over 2 us with en low (R22).
vdda vdda 0 dc {rest ? 0 : vdd} pwl(0 {rest ? 0 : vdd} 2u {vdd})
vssa vssa 0 0
ren enh en 1k
renb enbh en_b 1k
* rest = 1 is the bias phase, its loop closed through the chopper's rest devices (R15).
* rest = 0 is a static phase A of the running chopper, ca held low and cb high.
vce ce 0 {rest ? 0 : vdd}
* chop_en_b rises with vdda, as its level shifter's output does: held at vdd over the ramp, it drove
* MR9 and MR10 above the supply and stopped the start-up bench at slow
vceb ceb 0 pwl(0 0 2u {rest ? vdd : 0})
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
* Force phase A through noiseless 10 MOhm, ga to V_cm - dv_force and gb to its clamp's off level,
* since the coupling caps set no DC level. 1 GOhm left the nodes on the switches' leakage, and
* 10 MOhm moves the noise figure by only 0.02 nV/rtHz.
* force_gb = 1 forces gb instead, only for the R9 check, where both static benches must fail. Open at rest.
.param rforce={rest ? 1e15 : 10e6}
vforce_a fa 0 {force_gb ? vcm : vcm-dv_force}
vforce_b fb 0 {force_gb ? vcm-dv_force : vcm}
rforce_a ga fa {rforce} noisy=0
rforce_b gb fb {rforce} noisy=0

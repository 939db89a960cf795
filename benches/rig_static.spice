* rig_static: the fixture of the static-phase benches (noise, stability, startup), at the opamp
* level: the level shifters' outputs are bench sources at vdda levels through 1 kOhm, chop_en and ck
* are low (the clock driver at rest: ca, cb high; CH2/CH3 in phase A), and phase A is forced on the
* input chopper by pulling ga through a 10 MOhm noiseless bench resistor to V_cm - dv_force, so that
* the input chopper matches CH2/CH3 (design review R9: forcing gb instead inverts the first stage).
* The deck drives enh/enbh (en and its complement at vdda levels) and sets vcm, code, dv_force and
* force_gb: 0 forces ga (the
* product's static phase); 1 forces gb instead, only for the R9 check (both benches must then fail).
* The other gate node is held at V_cm through 10 MOhm as well (its off level, where the clamps leave
* it in operation), since at .op nothing else defines it. 10 MOhm, not 1 GOhm: with 1 GOhm the
* node's level rested on the switches' and clamps' leakage, and at fast the .op found no solution
* with the sixteen switch units; being noiseless and above the 255 fF coupling caps' 6 MOhm at
* 100 kHz, the forcing moves the noise figure by 0.02 nV/rtHz.
vdda vdda 0 {vdd}
vssa vssa 0 0
ren enh en 1k
renb enbh en_b 1k
vce ce 0 0
vceb ceb 0 {vdd}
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
* force_gb = 0: ga low (phase A), gb at V_cm (its clamp's off level); force_gb = 1: the reverse.
vforce_a fa 0 {force_gb ? vcm : vcm-dv_force}
vforce_b fb 0 {force_gb ? vcm-dv_force : vcm}
rforce_a ga fa 10meg noisy=0
rforce_b gb fb 10meg noisy=0
* A start for the .op near the bias's running state (the constant-gm loop also has a zero-current
* solution, and Newton's steps from all-zero get lost in it): bias lines and the loop's nodes.
.nodeset v(xop.vbp)={vdd-1.1} v(xop.vbpc)={vdd-1.5} v(xop.vbn)=0.9 v(xop.vbnc)=1.4
.nodeset v(ga)={force_gb ? vcm : vcm-dv_force} v(gb)={force_gb ? vcm-dv_force : vcm} v(xop.cm)={vcm}
.nodeset v(xop.o1)={vdd-1.1} v(xop.xfold.x)={vdd-1.1}


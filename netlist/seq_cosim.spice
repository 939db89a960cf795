* Wake-up sequencer (rtl/seq.sv) in ngspice through XSPICE d_cosim and Icarus
* One Icarus d_cosim instance per ngspice process, since the shim keeps one context.
* Every XSPICE delay is set here, since they default to 1 ns.
* Icarus takes the module's ports in declaration order, inputs first, each vector MSB first.

.subckt seq_a vddd vssd clk en trim0 trim1 trim2 trim3 bias_en bias_en_b chop_en chop_en_b ck ck_b
+ trim_q0 trim_q0_b trim_q1 trim_q1_b trim_q2 trim_q2_b trim_q3 trim_q3_b ready

* inputs at vddd/2 thresholds, the cells' own input delay being in d_cosim's
ain [%vd(clk vssd) %vd(en vssd) %vd(trim3 vssd) %vd(trim2 vssd) %vd(trim1 vssd) %vd(trim0 vssd)]
+ [d_clk d_en d_t3 d_t2 d_t1 d_t0] seq_in
.model seq_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1e-12 fall_delay=1e-12

aseq [d_clk d_en d_t3 d_t2 d_t1 d_t0]
+ [d_bias_en d_bias_en_b d_chop_en d_chop_en_b d_ck d_ck_b d_q3 d_q2 d_q1 d_q0 d_q3_b d_q2_b d_q1_b
+ d_q0_b d_ready] seq_vlog
* logic delay 0.1 ns, one kit cell stage at vddd
* signoff replaces $ROOT, and a plain run must replace it first
.model seq_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq.vvp"] delay=1e-10

aout [d_bias_en d_bias_en_b d_chop_en d_chop_en_b d_ck d_ck_b d_q3 d_q2 d_q1 d_q0 d_q3_b d_q2_b d_q1_b
+ d_q0_b d_ready]
+ [%vd(bias_en vssd) %vd(bias_en_b vssd) %vd(chop_en vssd) %vd(chop_en_b vssd) %vd(ck vssd)
+ %vd(ck_b vssd) %vd(trim_q3 vssd) %vd(trim_q2 vssd) %vd(trim_q1 vssd) %vd(trim_q0 vssd)
+ %vd(trim_q3_b vssd) %vd(trim_q2_b vssd) %vd(trim_q1_b vssd) %vd(trim_q0_b vssd) %vd(ready vssd)]
+ seq_out
* ideal outputs, 0 to vddd with 0.1 ns edges and an unknown at vddd/2, driving only the shifters' NMOS gates
.model seq_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1e-15
+ t_rise=1e-10 t_fall=1e-10

.ends seq_a

* Whole IP, the sequencer through d_cosim until its standard cells are simulated
.include opamp.spice
.include seq_cosim.spice
.subckt gwalen vdda vssa vddd vssd inp inn out en clk trim0 trim1 trim2 trim3 ready
xseq vddd vssd clk en trim0 trim1 trim2 trim3 bias_en bias_en_b chop_en chop_en_b ck ck_b
+ trim_q0 trim_q0_b trim_q1 trim_q1_b trim_q2 trim_q2_b trim_q3 trim_q3_b ready seq_a
* seven level shifters, one a signal, each its own instance and no m= (R11)
xlsen vdda vssa bias_en bias_en_b en_h en_hb lshift
xlsce vdda vssa chop_en chop_en_b ce_h ce_hb lshift
xlsck vdda vssa ck ck_b ck_h ck_hb lshift
xlst0 vdda vssa trim_q0 trim_q0_b t0 t0_b lshift
xlst1 vdda vssa trim_q1 trim_q1_b t1 t1_b lshift
xlst2 vdda vssa trim_q2 trim_q2_b t2 t2_b lshift
xlst3 vdda vssa trim_q3 trim_q3_b t3 t3_b lshift
xop vdda vssa inp inn out ck_h ck_hb ce_h ce_hb en_h en_hb t0 t0_b t1 t1_b t2 t2_b t3 t3_b ga gb opamp
* estimated wire loads, each vdda-level line about 150 um to its block, 18 fF (trim lines are static)
xcwck ck_h vssa cparasitic c=18f
xcwckb ck_hb vssa cparasitic c=18f
xcwce ce_h vssa cparasitic c=18f
xcwceb ce_hb vssa cparasitic c=18f
xcwen en_h vssa cparasitic c=18f
xcwenb en_hb vssa cparasitic c=18f
* vddd-level lines about 50 um beside the sequencer, 6 fF
xcwlck ck vssd cparasitic c=6f
xcwlckb ck_b vssd cparasitic c=6f
.ends gwalen

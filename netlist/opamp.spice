* opamp: Gwalen's analog part (hand-written level above the leaves). Inputs at vdda levels come from
* the level shifters: the gated clock ck, chop_en, the enable en (bias_en) and the trim code t0..t3.
* ga, gb are brought out as test nodes: the static-phase benches force ga through a 10 MOhm resistor
* (benches/rig_static.spice).
* The leaves (front, fold, stage2, clkdrv, ampgen, bias) are not included: signoff supplies each listed
* cell, front from its layout once drawn (signoff/gwalen.toml), and benches/deck.py puts the same netlist
* ($SIGNOFF_NETLIST) under the command benches' decks.
.subckt opamp vdda vssa inp inn out ck ck_b chop_en chop_en_b en en_b t0 t0_b t1 t1_b t2 t2_b t3 t3_b ga gb
xbias vdda vssa en en_b vbp vbpc vbn vbnc bias
xamp vdda vssa en en_b vbp t0 t0_b t1 t1_b t2 t2_b t3 t3_b vamp ampgen
xclk vdda vssa vamp ck ck_b chop_en chop_en_b ca cb p1 p1_b p2 p2_b clkdrv
xfront vdda vssa inp inn ca cb ga gb cm d1 d2 vbp vbpc chop_en chop_en_b front
xfold vdda vssa d1 d2 o1 vbn vbnc vbpc p1_b p2_b fold
* stage2 is enabled by chop_en: off (out high-Z) in shutdown and through the bias phase.
xout vdda vssa o1 out vbn chop_en stage2
* Estimated wire loads until the blocks are drawn (kit wire capacitor, follows the corner):
* bias lines run to every block, ~300 um of Metal2 each: 40 fF.
xcwvbp vbp vssa cparasitic c=40f
xcwvbpc vbpc vssa cparasitic c=40f
xcwvbn vbn vssa cparasitic c=40f
xcwvbnc vbnc vssa cparasitic c=40f
* clock lines from the driver to the chopper caps (~100 um, Metal3): 12 fF each, equal by layout.
xcwca ca vssa cparasitic c=12f
xcwcb cb vssa cparasitic c=12f
* CH2/CH3 gate lines, ~150 um: 18 fF each; p1, p2 (true phases) run only inside the driver: 5 fF.
xcwp1b p1_b vssa cparasitic c=18f
xcwp2b p2_b vssa cparasitic c=18f
xcwp1 p1 vssa cparasitic c=5f
xcwp2 p2 vssa cparasitic c=5f
* the high-impedance node o1 from the fold to the driver gate: ~80 um: 10 fF.
xcwo1 o1 vssa cparasitic c=10f
* vamp from the amplitude generator to the driver's last inverters: ~100 um: 15 fF.
xcwvamp vamp vssa cparasitic c=15f
* stage2's Miller cap (63 um x 63 um cmim) has its lower plate on out: ~4000 um2 at ~0.02 fF/um2 to
* substrate, 80 fF. The other cmims of the leaves have their lower plate on vssa (no estimate needed).
xcbpcc out vssa cparasitic c=80f
* output to the pad ring: ~200 um of Metal3: 25 fF.
xcwout out vssa cparasitic c=25f
.ends opamp

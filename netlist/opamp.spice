* Analog part, its vdda-level inputs from the level shifters
* ga and gb are ports as test nodes for the static benches' forcing.
* The leaves come from signoff's netlist, not from an .include here.
.subckt opamp vdda vssa inp inn out ck ck_b chop_en chop_en_b en en_b t0 t0_b t1 t1_b t2 t2_b t3 t3_b ga gb
xbias vdda vssa en en_b vbp vbpc vbn vbnc bias
xamp vdda vssa en en_b vbp t0 t0_b t1 t1_b t2 t2_b t3 t3_b vamp ampgen
xclk vdda vssa vamp ck ck_b chop_en chop_en_b ca cb p1 p1_b p2 p2_b clkdrv
xfront vdda vssa inp inn ca cb ga gb cm d1 d2 vbp vbpc chop_en chop_en_b front
xfold vdda vssa d1 d2 o1 vbn vbnc vbpc p1_b p2_b fold
* stage2 on with chop_en, so out is high impedance in shutdown and the bias phase
xout vdda vssa o1 out vbn chop_en stage2
* estimated wire loads until the blocks are drawn, kit wire capacitors that follow the corner
* bias lines to every block, about 300 um of Metal2, 40 fF
xcwvbp vbp vssa cparasitic c=40f
xcwvbpc vbpc vssa cparasitic c=40f
xcwvbn vbn vssa cparasitic c=40f
xcwvbnc vbnc vssa cparasitic c=40f
* clock lines to the chopper caps, about 100 um of Metal3, 12 fF each and equal by layout
xcwca ca vssa cparasitic c=12f
xcwcb cb vssa cparasitic c=12f
* CH2/CH3 gate lines about 150 um, 18 fF, and p1, p2 inside the driver only, 5 fF
xcwp1b p1_b vssa cparasitic c=18f
xcwp2b p2_b vssa cparasitic c=18f
xcwp1 p1 vssa cparasitic c=5f
xcwp2 p2 vssa cparasitic c=5f
* high-impedance o1 from the fold to the driver gate, about 80 um, 10 fF
xcwo1 o1 vssa cparasitic c=10f
* vamp to the driver's last inverters, about 100 um, 15 fF
xcwvamp vamp vssa cparasitic c=15f
* Miller cap's lower plate on out, 4000 um2 at 0.02 fF/um2 to substrate, 80 fF
* (the other cmims have their lower plate on vssa)
xcbpcc out vssa cparasitic c=80f
* output to the pad ring, about 200 um of Metal3, 25 fF
xcwout out vssa cparasitic c=25f
.ends opamp

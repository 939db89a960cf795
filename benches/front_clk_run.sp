front_clk_run: the drawn input core on the IP's own clock path, bias and fold, behind the electrode (input current)
.param vcm=1.0 code=8 vo1=2.223
* from zero supply, as in the whole-IP benches
vdda vdda 0 pwl(0 0 2u {vdd})
vddd vddd 0 pwl(0 0 2u {vddd})
vssa vssa 0 0
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
vt0 t0 0 pwl(0 0 2u {vdd*b0})
vt0b t0_b 0 pwl(0 0 2u {vdd*(1-b0)})
vt1 t1 0 pwl(0 0 2u {vdd*b1})
vt1b t1_b 0 pwl(0 0 2u {vdd*(1-b1)})
vt2 t2 0 pwl(0 0 2u {vdd*b2})
vt2b t2_b 0 pwl(0 0 2u {vdd*(1-b2)})
vt3 t3 0 pwl(0 0 2u {vdd*b3})
vt3b t3_b 0 pwl(0 0 2u {vdd*(1-b3)})
* sequencer outputs at vddd levels, 0.1 ns edges, spaced as the sequencer spaces them
vckl ckl 0 pulse(0 {vddd} 69u 0.1n 0.1n {5u-0.1n} 10u)
vcel cel 0 pwl(0 0 24u 0 {24u+0.1n} {vddd})
venl enl 0 pwl(0 0 4u 0 {4u+0.1n} {vddd})
* the sequencer's complement outputs
eckbl ckbl 0 vddd ckl 1
ecebl cebl 0 vddd cel 1
eenbl enbl 0 vddd enl 1
xlsen vdda vssa enl enbl en en_b lshift
xlsck vdda vssa ckl ckbl ck ck_b lshift
xlsce vdda vssa cel cebl ce ce_b lshift
xbias vdda vssa en en_b vbp vbpc vbn vbnc bias
xamp vdda vssa en en_b vbp t0 t0_b t1 t1_b t2 t2_b t3 t3_b vamp ampgen
xclk vdda vssa vamp ck ck_b ce ce_b ca cb p1 p1_b p2 p2_b clkdrv
xfront vdda vssa inp inn ca cb ga gb cm d1 d2 vbp vbpc ce ce_b front
xfold vdda vssa d1 d2 o1 vbn vbnc vbpc p1_b p2_b fold
* fold output held at the IP's .op level, stage 2 left out
vo1 o1 0 pwl(0 0 2u {vo1})
* estimated wire loads, as in the levels above
xcwvbp vbp vssa cparasitic c=40f
xcwvbpc vbpc vssa cparasitic c=40f
xcwvbn vbn vssa cparasitic c=40f
xcwvbnc vbnc vssa cparasitic c=40f
xcwca ca vssa cparasitic c=12f
xcwcb cb vssa cparasitic c=12f
xcwp1b p1_b vssa cparasitic c=18f
xcwp2b p2_b vssa cparasitic c=18f
xcwp1 p1 vssa cparasitic c=5f
xcwp2 p2 vssa cparasitic c=5f
xcwvamp vamp vssa cparasitic c=15f
xcwck ck vssa cparasitic c=18f
xcwckb ck_b vssa cparasitic c=18f
xcwce ce vssa cparasitic c=18f
xcwceb ce_b vssa cparasitic c=18f
* electrode (bench model) and the feedback network's source impedance at inn (Rg || Rf)
vcm ref 0 {vcm}
rm ref ex 1meg
cm ref ex 5p
cpad ex 0 5p
vinp ex inp 0
rinn ref fbs 2.475k
vinn fbs inn 0
.ic v(ex)={vcm} v(inp)={vcm} v(inn)={vcm} v(fbs)={vcm} v(cm)={vcm} v(ga)={vcm} v(gb)={vcm}
.ic v(xfront.g1)={vcm} v(xfront.g2)={vcm}
fqinp 0 qinp vinp 1
cqinp qinp 0 10f
fqinn 0 qinn vinn 1
cqinn qinn 0 10f
.ic v(qinp)=0 v(qinn)=0
* the whole-IP benches' tolerances, which the model bench's tol scales
.option method=gear reltol=1e-4 abstol=1e-11 vntol=1e-5 chgtol=1e-15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(qinp) v(qinn) v(ex) v(ref) v(ga) v(gb) v(vamp)
* Meters read 211.5-251.5 us, as far from chop_en's kick and the first edge as in the iin bench.
* The pin currents still drift by a few hundredths of a pA there.
tran 10n 251.5u 0 100n
wrdata front_clk.dat v(qinp) v(qinn) v(ex) v(ref) v(ga) v(gb) v(vamp)
rusage all
.endc

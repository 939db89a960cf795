core_run: the input core alone (front: chop_in and pair) behind the electrode, bench clocks (input current)
.param vcm=1.0 gap=70n edge=0.5n
* typical levels, which core.py sets at each corner
.param vamp=2.134 vsg_bp=1.078 vsg_bpc=1.498 vfold=0.537
vdda vdda 0 {vdd}
vssa vssa 0 0
* pair bias and drains from bench sources at the IP's .op levels, so the first stage's gain plays no part
vbp vbp 0 {vdd-vsg_bp}
vbpc vbpc 0 {vdd-vsg_bpc}
vd1 d1 0 {vfold}
vd2 d2 0 {vfold}
* chopper clocks as the driver gives them, ca falling first
vca ca 0 pulse({vamp} 0 {5u+gap} {edge} {edge} {5u-gap-edge} 10u)
vcb cb 0 pulse({vamp} 0 {10u+gap} {edge} {edge} {5u-gap-edge} 10u)
* clock lines from the driver, as in the opamp level
ccwa ca 0 12f
ccwb cb 0 12f
* chopping, the rest devices off
vce ce 0 {vdd}
vceb ceb 0 0
* front comes from signoff's netlist, so no .include
xfront vdda vssa inp inn ca cb ga gb cm d1 d2 vbp vbpc ce ceb front
* electrode (bench model) and the feedback network's source impedance at inn (Rg || Rf)
vcm ref 0 {vcm}
rm ref ex 1meg
cm ref ex 5p
cpad ex 0 5p
vinp ex inp 0
rinn ref fbs 2.475k
vinn fbs inn 0
* Hold these through the operating point (no uic), so the filtered inputs start solved at V_cm.
* Only g1 and g2 keep their names inside the extracted front.
.ic v(ex)={vcm} v(inp)={vcm} v(inn)={vcm} v(fbs)={vcm} v(cm)={vcm} v(ga)={vcm} v(gb)={vcm}
.ic v(xfront.g1)={vcm} v(xfront.g2)={vcm}
* charge meters, each pin's current integrated on 10 fF by ngspice, since an average of the
* sampled current is wrong under gear
fqinp 0 qinp vinp 1
cqinp qinp 0 10f
fqinn 0 qinn vinn 1
cqinn qinn 0 10f
.ic v(qinp)=0 v(qinn)=0
* reltol 1e-5, since at 1e-4 the inn meter's period averages scattered by up to 1 pA.
* Tighter tolerances moved either pin's mean by at most 0.03 pA.
.option method=gear reltol=1e-5 abstol=1e-12 vntol=1e-6 chgtol=1e-16
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The bench pulses' breakpoints take steps of a few fs, so 15 digits keep their times apart.
set numdgt=15
save v(qinp) v(qinn) v(ex) v(ref) v(ga) v(gb) i(vd1) i(vd2)
tran 10n 300u 0 100n
wrdata core.dat v(qinp) v(qinn) v(ex) v(ref) v(ga) v(gb) i(vd1) i(vd2)
rusage all
.endc

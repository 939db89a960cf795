core_run: the input core alone (chop_in and pair) behind the electrode, bench clocks (input current)
* Run by benches/core.py, which sets vamp (the clock amplitude), vcm, and may swap the chopper's
* netlist for a variant (one switch perturbed, mismatch switched off in some devices).
* The chopper's clocks are bench sources with real edges: ca, cb swing 0..vamp with 0.5 ns edges and
* a 70 ns gap, as the clock driver gives them; ca falls first (phase A). The pair's bias comes from
* bench sources at the levels that the IP's .op gives at typical, and its drains go into bench
* sources at the fold's level (0.54 V): the first stage's gain plays no part in the input current.
* Input current: a charge meter at each pin (the pin's ammeter current integrated on 10 fF by the
* simulator itself, as in the iin bench), read a quarter period away from the edges; the
* electrode's own current (its resistor's, plus its capacitors' change of charge) checks inp.
.include ../netlist/front.spice
.param vcm=1.0 vamp=2.35 gap=70n edge=0.5n
vdda vdda 0 {vdd}
vssa vssa 0 0
vbp vbp 0 {vdd-1.078}
vbpc vbpc 0 {vdd-1.498}
vd1 d1 0 0.537
vd2 d2 0 0.537
vca ca 0 pulse({vamp} 0 {5u+gap} {edge} {edge} {5u-gap-edge} 10u)
vcb cb 0 pulse({vamp} 0 {10u+gap} {edge} {edge} {5u-gap-edge} 10u)
* clock lines from the driver, as in the opamp level
ccwa ca 0 12f
ccwb cb 0 12f
* chopping: the rest devices off (chop_en at vdda)
vce ce 0 {vdd}
vceb ceb 0 0
xfront vdda vssa inp inn ca cb ga gb cm d1 d2 vbp vbpc ce ceb front
* electrode (bench model) and the feedback network's source impedance at inn (Rg || Rf)
vcm ref 0 {vcm}
rm ref ex 1meg
cm ref ex 5p
cpad ex 0 5p
vinp ex inp 0
rinn ref fbs 2.475k
vinn fbs inn 0
.ic v(ex)={vcm} v(inp)={vcm} v(inn)={vcm} v(fbs)={vcm} v(cm)={vcm} v(xfront.g1)={vcm} v(xfront.g2)={vcm}
.ic v(ga)={vcm} v(gb)={vcm} v(xfront.xchop.ip)={vcm} v(xfront.xchop.in)={vcm}
fqinp 0 qinp vinp 1
cqinp qinp 0 10f
fqinn 0 qinn vinn 1
cqinn qinn 0 10f
.ic v(qinp)=0 v(qinn)=0
* Tolerances: gear, reltol 1e-4, abstol 1 pA, vntol 1 uV, chgtol 0.1 fC, at most 100 ns a step.
.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-16
.control
set wr_singlescale
set wr_vecnames
* breakpoints of the bench pulses take steps of a few fs: 15 digits keep their times apart
set numdgt=15
save v(qinp) v(qinn) v(ex) v(ref) v(ga) v(gb)
tran 10n 200u 0 100n uic
wrdata core.dat v(qinp) v(qinn) v(ex) v(ref) v(ga) v(gb)
rusage all
.endc

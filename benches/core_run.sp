core_run: the input core alone (front: chop_in and pair) behind the electrode, bench clocks (input current)
* Run by benches/core.py (core_iin: signoff/front.toml's core bench; mech, mc: gwalen.toml's core_mech,
* core_mc), which sets the corner's levels below (vamp, vsg_bp, vsg_bpc, vfold) and vcm, and may swap
* the core for a variant (front_v: one device of the chopper moved, mismatch off in some devices).
* The cell front comes from signoff ($SIGNOFF_NETLIST: build/xschem/front.spice with --schematic, or
* the extracted flat cell), so this deck includes no netlist of its own, and it names no inner net of
* the core but g1 and g2, which the layout labels in its top cell.
* The chopper's clocks are bench sources with real edges: ca, cb swing 0..vamp with 0.5 ns edges and
* a 70 ns gap, as the clock driver gives them; ca falls first (phase A). The pair's bias comes from
* bench sources at the levels that the IP's .op gives at the corner (benches/core_levels.sp), and its
* drains go into bench sources at the fold's level there: the first stage's gain plays no part in the
* input current.
* Input current: a charge meter at each pin (the pin's ammeter current integrated on 10 fF by the
* simulator itself, as in the iin bench), read a quarter period away from the edges; the
* electrode's own current (its resistor's, plus its capacitors' change of charge) checks inp.
* The transient starts from an operating point with the .ic nodes held (no uic), so the filtered
* inputs inside the chopper start solved at V_cm without being named.
.param vcm=1.0 gap=70n edge=0.5n
* typical levels (core.py sets each corner's): vamp at code 8, vdd - vbp, vdd - vbpc, d1 and d2
.param vamp=2.134 vsg_bp=1.078 vsg_bpc=1.498 vfold=0.537
vdda vdda 0 {vdd}
vssa vssa 0 0
vbp vbp 0 {vdd-vsg_bp}
vbpc vbpc 0 {vdd-vsg_bpc}
vd1 d1 0 {vfold}
vd2 d2 0 {vfold}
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
.ic v(ex)={vcm} v(inp)={vcm} v(inn)={vcm} v(fbs)={vcm} v(cm)={vcm} v(ga)={vcm} v(gb)={vcm}
.ic v(xfront.g1)={vcm} v(xfront.g2)={vcm}
fqinp 0 qinp vinp 1
cqinp qinp 0 10f
fqinn 0 qinn vinn 1
cqinn qinn 0 10f
.ic v(qinp)=0 v(qinn)=0
* Tolerances: gear, reltol 1e-5, abstol 1 pA, vntol 1 uV, chgtol 0.1 fC, at most 100 ns a step.
* With reltol 1e-4 the inn meter's period averages scattered by up to 1 pA from period to period
* (typical), and its 10-period mean moved by 0.1 pA under trtol 1; with 1e-5 they scatter by about
* 0.02 pA, and reltol 1e-6, or abstol, vntol and chgtol halved, or trtol 1 with it, moved either
* pin's mean by at most 0.03 pA. The chopper idle (ca, cb held at vamp) read 0.02 and 0.04 pA at inp
* and inn (typical, either reltol).
.option method=gear reltol=1e-5 abstol=1e-12 vntol=1e-6 chgtol=1e-16
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* breakpoints of the bench pulses take steps of a few fs: 15 digits keep their times apart
set numdgt=15
save v(qinp) v(qinn) v(ex) v(ref) v(ga) v(gb) i(vd1) i(vd2)
tran 10n 300u 0 100n
wrdata core.dat v(qinp) v(qinn) v(ex) v(ref) v(ga) v(gb) i(vd1) i(vd2)
rusage all
.endc

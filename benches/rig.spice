* rig: the fixture of the whole-IP transient benches (closed, iin, wakeup, trim, offset, shutdown).
* The deck sets, before including it: vcm (common mode and network return), code (trim code),
* t_ramp (the supplies' power-up ramp), clk_duty (clk's duty, 0.5 unless a row sets it),
* t_en (en rising; past t_stop for shutdown), and emf_a / emf_b / t_step (electrode EMF before and
* after the step); src_r, src_c, src_cp (the electrode: 1 MOhm, 5 pF, 5 pF; or a 10 kOhm source) and
* inn_r (a series resistor at inn: 1 Ohm, or 10 kOhm for the offset bench).
* Conditions from the architecture's bench table and the design review:
*  - the electrode (R3, R10): EMF in series with R_m = 1 MOhm || C_m = 5 pF, and C_p = 5 pF from the
*    pad to ground; its EMF and the network's return come from the one V_cm source (R8);
*  - the gain network of identical rhigh units (gainnet) into a 10 pF load;
*  - clk, en and the trim pins are driven at vddd levels through 1 kOhm with 1 ns edges;
*  - 0 V ammeters right at the IP's pins: vinp, vinn (inputs), vdda, vssa (analog supply and ground);
*  - a power-up: the transient starts from the all-off state at zero supply (.ic values below),
*    the supplies ramp up over t_ramp (2 us; 5 us in the shutdown bench), and en stays low through
*    the ramps and rises only after both supplies are in range (the pins' power-up rule, R22).
*    In shutdown every node of the IP has a DC path (the input chopper's rest devices, R15), but
*    the supplies start at 0 V, so the .ic values put the slow nodes where a long shutdown at V_cm
*    leaves them: the electrode, the network and the load at their DC levels, and the chopper's
*    nodes (cm, the pair's gates, ga and gb) at V_cm. The filtered inputs (chop_in's ip, in) follow
*    inp and inn through R_s in that operating point, so they get no value of their own. front is
*    one drawn cell: its extracted netlist keeps the names of its ports and its own nets (g1, g2,
*    labelled in the layout), but a net inside chop_in or pair becomes xchop_ip (for xchop.ip), and
*    signoff renames a deck's probe only where its path starts at front's instance, not under xdut.
* Both supplies ramp from 0 over t_ramp. The transient starts from an operating point at t = 0
* (supplies at 0 V, the .ic values below held during it), not from uic's unsolved state: with uic
* the first step, or a level shifter's latch during the ramp, stopped ngspice at some corners and
* common modes ("timestep too small"; design failures list, entry 32).
vdda vdda 0 pwl(0 0 {t_ramp} {vdd})
vssa vssa 0 0
vddd vddd 0 pwl(0 0 {t_ramp} {vddd})
vssd vssd 0 0
* clk: 200 kHz, rising edges at 0, 5 us, 10 us ...; high for clk_duty of the period (0.5; the pin
* allows 40 to 60 %, design review R12). The sequencer divides it by two on rising edges, so the
* chopping clock ck is 100 kHz at 50 % and its edges lie on the 5 us grid.
vclk clkx 0 pulse(0 {vddd} 0 1n 1n {5u*clk_duty-1n} 5u)
rclk clkx clk 1k
ven enx 0 pwl(0 0 {t_en} 0 {t_en+1n} {vddd})
ren enx en 1k
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
vt0 t0x 0 {vddd*b0}
vt1 t1x 0 {vddd*b1}
vt2 t2x 0 {vddd*b2}
vt3 t3x 0 {vddd*b3}
rt0 t0x trim0 1k
rt1 t1x trim1 1k
rt2 t2x trim2 1k
rt3 t3x trim3 1k
xdut vdda vssa vddd vssd inp inn out en clk trim0 trim1 trim2 trim3 ready gwalen
* electrode (bench model: ideal elements stand for the electrode, not for the IP)
vcm ref 0 {vcm}
vemf emf 0 pwl(0 {emf_a} {t_step} {emf_a} {t_step+1u} {emf_b})
rm emf ex {src_r}
cm emf ex {src_c}
cpad ex 0 {src_cp}
vinp ex inp 0
* feedback network, its ammeter at the pin, and the load
xnet out fb ref 0 gainnet
rinn fb fbs {inn_r}
vinn fbs inn 0
cload out 0 10p
* Initial state (held during the operating point at t = 0): the electrode, the network, the load and the chopper at V_cm.
.ic v(ex)={emf_a} v(inp)={emf_a} v(inn)={vcm} v(fb)={vcm} v(fbs)={vcm} v(out)={vcm}
.ic v(xdut.xop.cm)={vcm} v(xdut.xop.xfront.g1)={vcm} v(xdut.xop.xfront.g2)={vcm}
.ic v(xdut.ga)={vcm} v(xdut.gb)={vcm}

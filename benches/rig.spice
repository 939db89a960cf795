* Fixture of the whole-IP transient benches
* supplies ramping from 0 over t_ramp
vdda vdda 0 pwl(0 0 {t_ramp} {vdd})
vssa vssa 0 0
vddd vddd 0 pwl(0 0 {t_ramp} {vddd})
vssd vssd 0 0
* pins at vddd levels through 1 kOhm, 1 ns edges
* clk 200 kHz with rising edges on the 5 us grid, ck dividing it by two to 50 % whatever clk_duty (R12)
vclk clkx 0 pulse(0 {vddd} 0 1n 1n {5u*clk_duty-1n} 5u)
rclk clkx clk 1k
* en low through the supplies' ramps, rising only once both are in range (R22)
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
* electrode, its EMF and the network's return from the one V_cm source (R8)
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
* slow nodes where a long shutdown at V_cm leaves them, held through an operating point at zero supply
* Not uic, since its first step or a shifter's latch during the ramp stopped ngspice at some corners.
* Only front's ports and g1, g2 are set, since signoff renames an extracted inner net only on
* paths from front's own instance.
.ic v(ex)={emf_a} v(inp)={emf_a} v(inn)={vcm} v(fb)={vcm} v(fbs)={vcm} v(out)={vcm}
.ic v(xdut.xop.cm)={vcm} v(xdut.xop.xfront.g1)={vcm} v(xdut.xop.xfront.g2)={vcm}
.ic v(xdut.ga)={vcm} v(xdut.gb)={vcm}

* bias block bench: start-up from en, unit currents, cascode levels, supply and shutdown current
* typical vdd, replaced by the corner's
.param vdd=3.3
.include ../../build/xschem/bias.spice
.option method=gear reltol=1e-4

* the bias block on its own supplies, the loads on vddl
VDDB vdda 0 {vdd}
VSSB vssa 0 0
VDDL vddl 0 {vdd}
* en and en_b from a level shifter, 1 kOhm and 2 ns edges, rising at 5 us
VEN  en_s  0 PULSE(0 {vdd} 5u 2n 2n 1 2)
VENB enb_s 0 PULSE({vdd} 0 5u 2n 2n 1 2)
REN  en_s  en   1k
RENB enb_s en_b 1k
XDUT vdda vssa en en_b vbp vbpc vbn vbnc bias
* wire, 50 fF per bias line
CWP  vbp  0 50f
CWPC vbpc 0 50f
CWN  vbn  0 50f
CWNC vbnc 0 50f

* six PMOS units (8u/4u) with cascodes into 1.2 V, the first with its own ammeter
XPU1 pu1 vbp vddl vddl sg13_hv_pmos w=8u l=4u ng=1 m=1
XPC1 pd1 vbpc pu1 vddl sg13_hv_pmos w=8u l=1u ng=1 m=1
VPD1 pd1 0 1.2
XPU2 pu2 vbp vddl vddl sg13_hv_pmos w=8u l=4u ng=1 m=1
XPC2 pdx vbpc pu2 vddl sg13_hv_pmos w=8u l=1u ng=1 m=1
XPU3 pu3 vbp vddl vddl sg13_hv_pmos w=8u l=4u ng=1 m=1
XPC3 pdx vbpc pu3 vddl sg13_hv_pmos w=8u l=1u ng=1 m=1
XPU4 pu4 vbp vddl vddl sg13_hv_pmos w=8u l=4u ng=1 m=1
XPC4 pdx vbpc pu4 vddl sg13_hv_pmos w=8u l=1u ng=1 m=1
XPU5 pu5 vbp vddl vddl sg13_hv_pmos w=8u l=4u ng=1 m=1
XPC5 pdx vbpc pu5 vddl sg13_hv_pmos w=8u l=1u ng=1 m=1
XPU6 pu6 vbp vddl vddl sg13_hv_pmos w=8u l=4u ng=1 m=1
XPC6 pdx vbpc pu6 vddl sg13_hv_pmos w=8u l=1u ng=1 m=1
VPDX pdx 0 1.2
* headroom probe, a seventh unit with its drain at vdda - 0.55 V
XPU7 pu7 vbp vddl vddl sg13_hv_pmos w=8u l=4u ng=1 m=1
XPC7 pd7 vbpc pu7 vddl sg13_hv_pmos w=8u l=1u ng=1 m=1
VPD7 pd7 0 {vdd-0.55}

* twelve NMOS units (4u/4u) with cascodes from 2.4 V, the first with its own ammeter
XNU1 nu1 vbn 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
XNC1 nd1 vbnc nu1 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
VND1 nd1 0 2.4
XNU2 nu2 vbn 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
XNC2 ndx vbnc nu2 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
XNU3 nu3 vbn 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
XNC3 ndx vbnc nu3 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
XNU4 nu4 vbn 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
XNC4 ndx vbnc nu4 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
XNU5 nu5 vbn 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
XNC5 ndx vbnc nu5 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
XNU6 nu6 vbn 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
XNC6 ndx vbnc nu6 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
XNU7 nu7 vbn 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
XNC7 ndx vbnc nu7 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
XNU8 nu8 vbn 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
XNC8 ndx vbnc nu8 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
XNU9 nu9 vbn 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
XNC9 ndx vbnc nu9 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
XNU10 nu10 vbn 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
XNC10 ndx vbnc nu10 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
XNU11 nu11 vbn 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
XNC11 ndx vbnc nu11 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
XNU12 nu12 vbn 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
XNC12 ndx vbnc nu12 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
VNDX ndx 0 2.4

.control
save time vdda vbp vbpc vbn vbnc nu1 pu7 vddl i(VDDB) i(VSSB) i(VPD1) i(VND1) i(VPD7)
save @n.xpu1.nsg13_hv_pmos[vdss] @n.xnu1.nsg13_hv_nmos[vdss]
* from an all-zero state (uic), en rising at 5 us
tran 10n 40u uic
let ten = 5.001u
meas tran ipf  avg i(VPD1) from=38u to=40u
meas tran inf  avg i(VND1) from=38u to=40u
meas tran ip7  avg i(VPD7) from=38u to=40u
meas tran idd  avg i(VDDB) from=38u to=40u
meas tran ioffd avg i(VDDB) from=4u to=5u
meas tran ioffs avg i(VSSB) from=4u to=5u
meas tran vfold find v(nu1) at=40u
let vsd = v(vddl) - v(pu7)
meas tran vsdp  find vsd at=40u
meas tran vdsn  find @n.xnu1.nsg13_hv_nmos[vdss] at=40u
meas tran vdsp  find @n.xpu1.nsg13_hv_pmos[vdss] at=40u
* start-up time, the last exit of either unit current from +-5 % of its final value
let ip = i(VPD1)
let in = -i(VND1)
let ipfin = ipf
let infin = -inf
if ipfin < 1u | infin < 1u
  echo "bias dead: unit currents did not start"
  let tlast = 999u
else
  let outp = abs(ip/ipfin - 1) gt 0.05
  let outn = abs(in/infin - 1) gt 0.05
  let tlast = vecmax(time*(outp + outn gt 0))
end
let t_bias_us = (tlast - ten)*1e6
let iunit_p_ua = ipfin*1e6
let iunit_n_ua = infin*1e6
let iunit_p_hr_ua = ip7*1e6
let idd_ua = -idd*1e6
let ioff_na = max(abs(ioffd), abs(ioffs))*1e9
let vfold_v = vfold
let vsd_p_v = vsdp
let vdsat_n_v = vdsn
let vdsat_p_v = vdsp
let vbp_v = v(vdda)[length(time)-1] - v(vbp)[length(time)-1]
let vbn_v = v(vbn)[length(time)-1]
echo "iunit_p_ua = $&iunit_p_ua"
echo "iunit_n_ua = $&iunit_n_ua"
echo "iunit_p_hr_ua = $&iunit_p_hr_ua"
echo "t_bias_us = $&t_bias_us"
echo "idd_ua = $&idd_ua"
echo "ioff_na = $&ioff_na"
echo "vfold_v = $&vfold_v"
echo "vdsat_n_v = $&vdsat_n_v"
echo "vsd_p_v = $&vsd_p_v"
echo "vdsat_p_v = $&vdsat_p_v"
echo "vsg_vbp_v = $&vbp_v"
echo "vgs_vbn_v = $&vbn_v"
.endc
.end

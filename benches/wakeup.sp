wakeup: enable to period-averaged output within 0.1 % of final, sequencer acting
* en just after the clk edge at 120 us, the synchroniser's slowest case (R10), once the electrode
* has settled from the supplies' ramp (about 12 mV with a 16 us time constant)
.param t_en=120.2u vcm=1.0 vin=5m
.include wakeup_run.spice

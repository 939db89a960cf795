wakeup_low_early: the bottom of the output range with en rising just before a clk rising edge
* en 0.2 us before the clk edge at 120 us, so the synchroniser takes that edge (R13)
.param t_en=119.8u vcm=0.5 vout=0.3 vin={(vout-vcm)/100}
.include wakeup_run.spice

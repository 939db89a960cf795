wakeup_early: the wake-up bench with en rising just before a clk rising edge
* en 0.2 us before the clk edge at 120 us, so the synchroniser takes that edge (R13)
.param t_en=119.8u vcm=1.0 vin=5m
.include wakeup_run.spice

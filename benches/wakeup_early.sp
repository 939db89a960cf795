wakeup_early: the wake-up bench with en rising just before a clk rising edge
* As benches/wakeup.sp, with en rising at 119.8 us, 0.2 us before the clk rising edge at 120 us: the
* synchroniser then takes that edge, and the chopping starts one clk period (5 us) earlier after en
* than in the wake-up bench; design review R13 asks for both timings. The row runs at slow, the
* corner with the longest settling. post: benches/post_wakeup.py --t-en 119.8e-6.
.param t_en=119.8u
.include wakeup_run.spice

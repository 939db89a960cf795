wakeup: enable to period-averaged output within 0.1 % of final, sequencer acting
* Whole IP at gain 100, V_cm = 1.0 V, V_in = EMF - V_cm = +5 mV from the start, supplies ramped
* over 2 us, en rising at 120.2 us, just after a clk rising edge (design review R10: the slowest
* case for the synchroniser). The wake-up is that of a part in use: from a settled shutdown. The
* supplies' ramp moves the electrode's node by about -12 mV (the IP's junctions and wells on inp
* start from 0 V), which settles with the electrode's own time constant (1 MOhm and ~15 pF: 16 us);
* en 120 us after the ramp leaves under 10 uV of it. The first enable right after a power-up waits
* for that too (the datasheet states it).
* benches/post_wakeup.py averages out over whole chopping periods, takes the final value as the
* average of the last two periods (315-335 us), which must lie within 1 % of V_ref + 100 V_in,
* and reports the end of the first period after the last one outside +-0.1 % of final; ready
* must rise after that and within 150 us of en (R13), and ga, gb must chop. It also prints the
* charge into inp over the first chopping edge (R10 budget: <= 0.3 pC).
* The body (the fixture, tolerances and run) is benches/wakeup_run.spice.
.param t_en=120.2u
.include wakeup_run.spice

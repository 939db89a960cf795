# Timing constraints of the wake-up sequencer: clk at 200 kHz, en asynchronous, outputs to level shifters.

# at_mean_arrival: port budgets count from the registers' mean clock arrival once the tree is built.
source /opt/signoff/sdc.tcl

# clk: 200 kHz from the IP's pin (times in ns). Only its rising edges are used.
set clk_period 5000
create_clock -name clk -period $clk_period [get_ports clk]
# The outside clock's jitter, and the tree's spread beyond the derate.
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
# Read again after the tree (post_cts.tcl): the clock is then propagated.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5 % on cells and nets, early and late, at both corners.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Pins are driven from the vddd side by a mid-size buffer.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# Each output drives one level shifter's input pull-down (hv nmos 4 / 0.45 um, about 10 fF) and
# about 10 fF of route across the IP; ready leaves the IP, on a load no larger.
set_load 0.02 [all_outputs]

# Clocked outputs: the level shifters are unclocked, but what they pass on must settle well inside
# the clk period. The budget outside is the level shifter's own delay (2.6 ns at slow in the lshift
# block bench) with margin; -min 0: nothing captures them outside, so a port only has to change after
# the edge. bias_en and trim_q are gates from en and trim, with no clk relation: their bound is the
# asynchronous one below.
set clocked_outputs [get_ports {chop_en chop_en_b ck ck_b ready}]
set at_clk [at_mean_arrival clk]
set_output_delay {*}$at_clk -max 5.0 $clocked_outputs
set_output_delay {*}$at_clk -min 0.0 $clocked_outputs

# en and trim take clk only so that every port is constrained; the bounds below replace that relation.
set_input_delay -clock clk 0.0 [get_ports {en trim[*]}]

# en is asynchronous to clk: its release is sampled only by sync1 (D tied to 1, resolved by sync2),
# and every other register's D equals its cleared Q at release, so a recovery or removal miss
# changes nothing. Its paths (every register's clear, on through the clear arcs to chop_en, ck and
# ready with their budget outside, and bias_en and trim_q through gates) keep a bound far below the
# bias's 0.69 us start at slow, with no hold or removal check: timed against clk, the flow would
# repair paths that need none.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]
# trim is static (set with the sequencer off or between measurements): its one path, through the
# AND with en to trim_q, keeps the same bound and no hold check.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports {trim[*]}]
set_false_path -hold -from [get_ports {trim[*]}]

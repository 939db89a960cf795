# Each corner's worst slack after the flow's final extraction, in 6_corners.rpt beside its own
# reports, and each corner's SDF for the netlist's simulation (reset-to-Q arcs on: final_pre.tcl).
set rpt $::env(REPORTS_DIR)/6_corners.rpt
set f [open $rpt w]
puts $f "Worst slack of each corner (ns), extracted parasitics, SDC as in the final report."
puts $f "Reset-to-Q arcs enabled: [sta::preset_clr_arcs_enabled]"
close $f
set async_inputs [get_ports {en trim[*]}]
set clocked_outputs [get_ports {chop_en chop_en_b ck ck_b ready}]
set gated_outputs [get_ports {bias_en bias_en_b trim_q[*] trim_q_b[*]}]
proc section {rpt title args} {
  set f [open $rpt a]
  puts $f "\n=== $title"
  close $f
  report_checks {*}$args -format full_clock_expanded -digits 4 >> $rpt
}
foreach corner $::env(CORNERS) {
  set c [list -corner $corner]
  section $rpt "$corner setup reg to reg" {*}$c -path_delay max -from [all_registers] -to [all_registers]
  section $rpt "$corner setup from registers" {*}$c -path_delay max -from [all_registers]
  # en and trim against their 20 ns bound; en's clear paths to the clocked outputs on their own,
  # which exist only with the reset-to-Q arcs, and the gates to bias_en and trim_q.
  section $rpt "$corner setup async" {*}$c -path_delay max -from $async_inputs
  section $rpt "$corner setup async clear" {*}$c -path_delay max -from [get_ports en] -to $clocked_outputs
  section $rpt "$corner setup async gates" {*}$c -path_delay max -from $async_inputs -to $gated_outputs
  section $rpt "$corner setup all paths" {*}$c -path_delay max
  section $rpt "$corner hold reg to reg" {*}$c -path_delay min -from [all_registers] -to [all_registers]
  section $rpt "$corner hold all paths" {*}$c -path_delay min
  write_sdf -corner $corner -divider / -digits 4 $::env(RESULTS_DIR)/6_final_$corner.sdf
}
set f [open $rpt a]
puts $f "\n=== end"
close $f

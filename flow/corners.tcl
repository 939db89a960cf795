# Each corner's worst slack after the flow's final extraction, in 6_corners.rpt beside its own reports.
set rpt $::env(REPORTS_DIR)/6_corners.rpt
set f [open $rpt w]
puts $f "Worst slack of each corner (ns), extracted parasitics, SDC as in the final report."
close $f
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set f [open $rpt a]
    puts $f "\n=== $corner $check reg to reg"
    close $f
    report_checks -corner $corner -path_delay $side -from [all_registers] -to [all_registers] \
      -format full_clock_expanded -digits 4 >> $rpt
    set f [open $rpt a]
    puts $f "\n=== $corner $check all paths"
    close $f
    report_checks -corner $corner -path_delay $side -format full_clock_expanded -digits 4 >> $rpt
  }
}
set f [open $rpt a]
puts $f "\n=== end"
close $f

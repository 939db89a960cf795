# The sequencer's power grid as a macro inside the IP: Metal1 rails on the rows, Metal4 straps as
# its power pins, and no ring (the platform's pdn.tcl draws a chip's TopMetal ring, and the analog
# top's upper metals stay free).
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
# The cells' own rail width, as in the platform's grid.
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins
# A VDD and a VSS strap every 15 um across a core of about 47 um: three pairs.
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.2} -spacing {1.2} -pitch {15.36} -offset {4.8}
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}

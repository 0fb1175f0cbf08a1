# One corner per session, as sign-off times them.
foreach name {CORNER LIBERTY NETLIST SPEF SDC} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "timing.tcl: $name is not set"
    exit 1
  }
}
read_liberty $::env(LIBERTY)
set_cmd_units -time ns
read_verilog $::env(NETLIST)
link_design halim_ctrl
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

# The figures carry the derate whatever the SDC says.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# CHECKS
if {![check_setup -verbose]} {
  puts stderr "timing.tcl: check_setup found unclocked, unconstrained or looped paths"
  exit 1
}
report_parasitic_annotation -report_unannotated

# PATHS
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3

# FIGURES
puts "corner $::env(CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
exit 0

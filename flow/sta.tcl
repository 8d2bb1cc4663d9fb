# ----------------------------------------------------------------------------
# sta.tcl  worst slacks of the routed tcr at both corners
# ----------------------------------------------------------------------------

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(FINAL_ODB)
read_spef $::env(FINAL_SPEF)

set ::clock_tree_built 1
read_sdc $::env(TCR_SDC)

# A missing clock, delay or loop leaves the slacks partial, so it stops the run
with_output_to_variable setup_problems { check_setup -verbose }
if {[string trim $setup_problems] ne ""} {
  puts $setup_problems
  exit 1
}

set report [open $::env(TIMING_REPORT) w]
puts $report "# worst slack in ns of 6_final.odb, written by flow/sta.tcl"
foreach corner {slow fast} {
  puts $report [format "setup %s %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts $report [format "hold %s %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
close $report

# ----------------------------------------------------------------------------
# constraint.sdc  tester timing of the test-control register
# ----------------------------------------------------------------------------

current_design tcr

# ----------------------------------------------------------------------------
# clocks
# ----------------------------------------------------------------------------

# Tester rate of 10 MHz on both serial clocks
create_clock -name sck -period 100.0 [get_ports sck]
create_clock -name sld -period 100.0 [get_ports sld]

# SLD is a strobe of its own and loads the mode register with SCK stopped,
# so the two clocks keep no phase relation. The tester raises SLD at least
# 50 ns after the last SCK fall, 100 ns after the edge that launched the
# data, so the crossing is bounded at 50 ns with clock latency left out and
# is not checked for hold. Nothing runs from the mode register back to SCK.
set_max_delay 50.0 -ignore_clock_latency -from [get_clocks sck] -to [get_clocks sld]
set_false_path -hold -from [get_clocks sck] -to [get_clocks sld]
set_false_path -from [get_clocks sld] -to [get_clocks sck]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ----------------------------------------------------------------------------
# tester ports
# ----------------------------------------------------------------------------

set input_max   20.0
set input_min    2.0
set output_max  20.0
set output_min   0.0

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay  -clock sck -max $input_max  [get_ports sdi]
set_input_delay  -clock sck -min $input_min  [get_ports sdi]
set_output_delay -clock sck -max $output_max [get_ports sdo]
set_output_delay -clock sck -min $output_min [get_ports sdo]

set mode_outputs [get_ports {inj_off mon_det mon_bias}]
set_output_delay -clock sld -max $output_max $mode_outputs
set_output_delay -clock sld -min $output_min $mode_outputs

# RSTN clears both registers asynchronously. Its release is given tester
# delays against both clocks, so recovery and removal are timed at every
# register.
set reset [get_ports rst_n]
set_input_delay -clock sck -max $input_max $reset
set_input_delay -clock sck -min $input_min $reset
set_input_delay -clock sld -max $input_max $reset -add_delay
set_input_delay -clock sld -min $input_min $reset -add_delay

# ----------------------------------------------------------------------------
# derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

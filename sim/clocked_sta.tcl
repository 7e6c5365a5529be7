# OpenSTA for sim/clocked_timing.py: the longest path of a netlist under a
# clocked view. Environment: OTADIA_LIB, OTADIA_NETLIST, OTADIA_TOP,
# OTADIA_SDC (the view, views/clocked/otadia_<corner>_clocked.sdc; empty: a
# 1000 ns window, no derate, no offset: the DC path), OTADIA_INPUT_SLEW (ns)
# and OTADIA_LOAD_PF (the bench's input edge and output load).
read_liberty $env(OTADIA_LIB)
read_verilog $env(OTADIA_NETLIST)
link_design $env(OTADIA_TOP)
if {$env(OTADIA_SDC) ne ""} {
  source $env(OTADIA_SDC)
} else {
  create_clock -name eval -period 1000
  set_input_delay 0 -clock eval [all_inputs]
  set_output_delay 0 -clock eval [all_outputs]
}
set_input_transition $env(OTADIA_INPUT_SLEW) [all_inputs]
set_load $env(OTADIA_LOAD_PF) [all_outputs]
report_checks -path_delay max -fields {slew cap input_pins} -digits 4
if {$env(OTADIA_SDC) eq ""} {
  # The DC path from each input edge, stage by stage (the fit's input).
  puts "clocked_edge: rise"
  report_checks -path_delay max -rise_from [all_inputs] -digits 4
  puts "clocked_edge: fall"
  report_checks -path_delay max -fall_from [all_inputs] -digits 4
}
set path [lindex [find_timing_paths -path_delay max -group_path_count 1] 0]
puts "clocked_period: [get_property [get_clocks eval] period]"
puts "clocked_slack: [get_property $path slack]"

# Timing of the routed otadia_block with the typical Liberty and the parasitics
# OpenROAD extracted (SPEF). Paths from the environment: OTADIA_LIB,
# OTADIA_NETLIST, OTADIA_SPEF. A clock of 10 ns (the power clock of a 50 MHz
# transition rate) frames the paths: a virtual one for a combinational block.
read_liberty $env(OTADIA_LIB)
read_verilog $env(OTADIA_NETLIST)
link_design [expr {[info exists env(OTADIA_TOP)] ? $env(OTADIA_TOP) : "otadia_block"}]
read_spef $env(OTADIA_SPEF)
# A block with flip-flops: the input port(s) on their clock pins carry the
# clock (same 10 ns period) instead of the virtual one.
set clock_ports {}
foreach pin [all_registers -clock_pins] {
  foreach port [get_ports -quiet -of_objects [get_nets -of_objects $pin]] {
    if {[lsearch -exact $clock_ports [get_full_name $port]] < 0} { lappend clock_ports [get_full_name $port] }
  }
}
if {[llength $clock_ports]} {
  create_clock -name vclk -period 10 [get_ports $clock_ports]
  set data_inputs {}
  foreach port [all_inputs] {
    if {[lsearch -exact $clock_ports [get_full_name $port]] < 0} { lappend data_inputs $port }
  }
  set_input_delay 0 -clock vclk $data_inputs
} else {
  create_clock -name vclk -period 10
  set_input_delay 0 -clock vclk [all_inputs]
}
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]
report_checks -path_delay max -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -digits 3
report_parasitic_annotation -report_unannotated
# Cell pins on no net (an output left open, e.g. an unused Q_N) carry no
# wire, so no parasitics: listed for flow/sta_verdict.sh.
foreach pin [get_pins -of_objects [get_cells *]] {
  set net [get_nets -quiet -of_objects $pin]
  if {[llength $net] == 0 || [catch {get_full_name $net}]} { puts "open pin: [get_full_name $pin]" }
}

# report_power of a routed block from an activity file (VCD). Paths from the
# environment: OTADIA_LIB, OTADIA_NETLIST, OTADIA_SPEF, OTADIA_VCD,
# OTADIA_SCOPE (the block's instance path in the VCD). The virtual clock
# (10 ns, the power-clock period at the 50 MHz transition frequency) only
# converts the VCD's transitions per clock into transitions per second; the
# output ports carry 10 fF, as in sim/block_tran.py.
read_liberty $env(OTADIA_LIB)
read_verilog $env(OTADIA_NETLIST)
link_design [expr {[info exists env(OTADIA_TOP)] ? $env(OTADIA_TOP) : "otadia_block"}]
read_spef $env(OTADIA_SPEF)
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]
read_vcd -scope $env(OTADIA_SCOPE) $env(OTADIA_VCD)
report_power -digits 6
report_power -instances [get_cells *] -digits 6

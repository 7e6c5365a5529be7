* HA_X1's kit counterpart (the toml's kit_netlist, read by sim/cells.py): the
* kit has no half adder; these are the kit cells yosys 0.69 with abc maps
* S = A^B, CO = A&B to on the kit Liberty sg13g2_stdcell_typ_1p20V_25C.lib
* (`python3 sim/kit_cells.py synth`: synth -flatten; abc -liberty). Each X card in
* the port order of the kit CDL (.SUBCKT sg13g2_xor2_1 X A B VDD VSS); the
* benches connect the extracted kit cells by those port names.
.SUBCKT HA_X1_KIT A B S CO VDD VSS
Xs S A B VDD VSS sg13g2_xor2_1
Xco CO A B VDD VSS sg13g2_and2_1
.ENDS

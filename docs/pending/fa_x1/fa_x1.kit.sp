* FA_X1's kit counterpart (the toml's kit_netlist, read by sim/cells.py): the
* kit has no full adder; these are the kit cells yosys 0.69 with abc maps the
* toml's function to on the kit Liberty sg13g2_stdcell_typ_1p20V_25C.lib
* (`python3 sim/kit_cells.py synth`: synth -flatten; abc -liberty), as it
* wrote them: n0 = !CI, n1 = !(A&B), n2 = !(A^B), S = !(CI^n2) = A^B^CI,
* CO = !((n0|n2)&n1) = (A&B)|(CI&(A^B)). Each X card in the port order of the
* kit CDL (.SUBCKT sg13g2_o21ai_1 Y A1 A2 B1 VDD VSS); the benches connect
* the extracted kit cells by those port names.
.SUBCKT FA_X1_KIT A B CI S CO VDD VSS
Xn0 n0 CI VDD VSS sg13g2_inv_1
Xn1 n1 A B VDD VSS sg13g2_nand2_1
Xn2 n2 A B VDD VSS sg13g2_xnor2_1
Xs S CI n2 VDD VSS sg13g2_xnor2_1
Xco CO n0 n2 n1 VDD VSS sg13g2_o21ai_1
.ENDS

# A source on VSS reaches the VSS rail directly; the gate on VDD climbs on
# Metal2 to the always-on VDD rail.
cell R_VSS
pin LO output
pin VSS ground
pin VDD power
nmos MN VDD VSS LO

# The six gates of route_unroutable (every diffusion net crosses every
# other) with tight wire: Metal2 on every track instead of every other one
# is what it lacked. Negotiated routing wires it (kit DRC clean between TAP
# cells and in the abutment array, kit LVS PASS against a netlist of its
# devices when it was written); without 'wiring tight' it stays unroutable.
cell R_TIGHT
wiring tight
pin A input
pin B input
pin C input
pin D input
pin E input
pin F input
pin VPHI power
pin VPHIB ground
net N0 N1 N2 N3 N4 N5 N6
nmos MN0 A N0 N1
nmos MN1 B N1 N2
nmos MN2 C N2 N3
nmos MN3 D N3 N4
nmos MN4 E N4 N5
nmos MN5 F N5 N6
pmos MP0 A N6 N5
pmos MP1 B N5 N4
pmos MP2 C N4 N3
pmos MP3 D N3 N2
pmos MP4 E N2 N1
pmos MP5 F N1 N0

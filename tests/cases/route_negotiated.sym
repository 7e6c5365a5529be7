# At capacity: routes only with negotiated congestion. Five gates, and the
# p row meets the n row's diffusion nets in another order, so that four nets
# cross every column from slot 3 to 9 (OTADIA_ROUTER_CUTS prints them), with
# three free Metal1 tracks (2 to 4) below the n row and Metal2 only on tracks
# 2 to 5 and 9 (the gate pins' landings keep it off 6 to 8): one net runs in
# Metal2 along the tracks across every such column, and every diffusion
# column still needs a way up or down past it. Rip-up and reroute leaves two
# nets unrouted (N4, N5: each late net can only push one crossing net away
# at a time); negotiation finds a legal wiring (kit DRC clean between TAP
# cells and in the abutment array, kit LVS PASS against a hand netlist when
# it was written).
cell R_NEG
pin A input
pin B input
pin C input
pin D input
pin E input
pin Y output
pin Z output
pin VPHI power
pin VPHIB ground
net N2 N3 N4 N5
nmos MN0 A N3 N4
nmos MN1 B N4 N2
nmos MN2 C N2 N5
nmos MN3 D N5 Y
nmos MN4 E Y Z
pmos MP0 A N2 N5
pmos MP1 B N5 Z
pmos MP2 C Z Y
pmos MP3 D Y N3
pmos MP4 E N3 N4

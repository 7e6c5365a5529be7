# Y is on different slots in the two rows and the merged gate pad A sits
# between them: the net needs Metal2.
cell R_M2
pin A input
pin Y output
pin VPHI power
pin VPHIB ground
pmos MP A Y VPHI
nmos MN A VPHIB Y

# A straight two-pin net: the nMOS drain Y on the n row meets the pMOS drain Y
# above it on the same slot (one Metal2 run, two vias).
cell R_TWO
pin A input
pin Y output
pin VPHI power
pin VPHIB ground
pmos MP A VPHI Y
nmos MN A VPHIB Y

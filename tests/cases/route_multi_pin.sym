# A multi-pin net: Y on three columns (two p, one n).
cell R_MULTI
pin A input
pin B input
pin Y output
pin VPHI power
pin VPHIB ground
net N1
pmos MPA A Y VPHI
pmos MPB B VPHI Y
nmos MNA A Y N1
nmos MNB B N1 VPHIB

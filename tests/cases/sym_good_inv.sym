# A 2PASCL-style inverter, written for the parser and placement tests.
cell INV_T
set wp 0.5u
set wn 0.5u
pin A input
pin Y output
pin VPHI power
pin VPHIB ground
net X
pdiode D1 Y VPHI w=0.3u          # gate and left end tied to Y
pmos MP A VPHI Y w=$wp            # shares VPHI with D1
nmos MN A Y X w=$wn
ndiode D2 X VPHIB w=0.5u l=0.3u   # shares X with MN

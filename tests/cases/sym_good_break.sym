# Same devices as sym_good_inv.sym with explicit breaks: wider than the shared version.
cell INV_B
pin A input
pin Y output
pin VPHI power
pin VPHIB ground
net X
pdiode D1 Y VPHI w=0.3u
break p
pmos MP A VPHI Y w=0.5u
nmos MN A Y X w=0.5u
break n
ndiode D2 X VPHIB w=0.5u l=0.3u

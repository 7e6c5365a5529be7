# nf=2 ends on its left net: the next device shares A's left diffusion net.
cell FING
pin A input
pin B input
pin Y output
pin VPHIB ground
nmos M1 A Y VPHIB nf=2
nmos M2 B Y VPHIB

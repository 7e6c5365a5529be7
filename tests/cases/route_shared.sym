# Shared diffusion: M1 and M2 share the Y column, which needs no wire at all.
cell R_SHARED
pin A input
pin B input
pin Y output
pin VPHIB ground
nmos M1 A VPHIB Y
nmos M2 B Y VPHIB

# Cannot be routed: an n-row diffusion on VPHI, with no pMOS column on VPHI to
# reach the rail through. The VPHI rail lies under the VDD Metal2 rail, so
# nothing can drop a Via1 onto it.
cell R_BAD
pin A input
pin Y output
pin VPHI power
nmos MN A VPHI Y

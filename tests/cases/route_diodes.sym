# Both diode kinds tied to their gates, the p diode's gate to VPHI.
cell R_DIODES
pin Y output
pin VPHI power
pin VPHIB ground
net X
pdiode D1 VPHI Y
ndiode D2 X VPHIB flip
nmos MN Y X Y

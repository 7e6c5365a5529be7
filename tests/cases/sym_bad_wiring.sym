cell T
pin A input
pin Y output
pin VPHIB ground
pin VSS ground
wiring thin
nmos MA A VPHIB Y

cell T
pin A input
pin B input
pin Y output
pin VPHIB ground
pin VSS ground
net X
pcontacts low
nmos MA A X Y

cell T
pin A input
pin B input
pin Y output
pin VPHIB ground
pin VSS ground
net X
node N
nmos MA A X N w=0.4u
nmos MB B N Y w=0.5u

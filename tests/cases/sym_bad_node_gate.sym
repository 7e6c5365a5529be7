cell T
pin A input
pin B input
pin Y output
pin VPHIB ground
pin VSS ground
net X
node N
nmos MA A X N
nmos MB B N Y
nmos MC N X Y

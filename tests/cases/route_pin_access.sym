# Pins that must stay accessible: A and B are only reachable on their gate
# pads; the internal net X passes between them and must leave each pad a free
# Via1 landing for the block router.
cell R_ACCESS
pin A input
pin B input
pin Y output
pin VPHIB ground
net X
nmos MA A Y X
nmos MB B X VPHIB
ndiode DX X Y

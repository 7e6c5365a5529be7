# A three-transistor series stack written with nodes: its gates on
# neighbouring slots, no column between them (the full adder's stacks).
cell STACK3
pin A input
pin B input
pin C input
pin Y output
pin VPHI power
pin VPHIB ground
pin VSS ground
net X
node N1 N2 P1 P2
pcontacts high
nmos MNA A X N1 w=0.35u
nmos MNB B N1 N2 w=0.35u
nmos MNC C N2 Y w=0.35u
pmos MPA A VPHI P1 w=0.71u
pmos MPB B P1 P2 w=0.71u
pmos MPC C P2 Y w=0.71u

# TIELO: a constant 0 for a 2PASCL input. It ties to VSS (0 V DC) through an
# nMOS kept on by the always-on VDD (1.2 V DC) on its gate. VSS is the lowest
# potential in the row: a driven nMOS (source on the D2 node, at or above
# VPHIB) never turns on, a driven pMOS is fully on. VPHIB would rise to 0.6 V in
# the hold phase and lift the "0".
cell TIELO
pin LO output
pin VPHI power
pin VPHIB ground
pin VSS ground
pin VDD power
nmos MN VDD VSS LO w=0.5u

# NAND2 X1, 2PASCL (Anuar et al., Fig. 15): the static CMOS NAND with VPHI and
# VPHIB as its supplies, D1 from Y to VPHI and D2 beside the nMOS stack to
# VPHIB. Diode orientations as in inv_x1.sym: D2 conducts X -> VPHIB in the
# evaluation phase (gate and drain on X), D1 conducts Y -> VPHI in the hold
# phase (a pMOS diode, gate and drain on VPHI).
# Stack order (asymmetric, checked by LVS): A next to the output, B next to X.
# Sizes as INV_X1 (see its source for why): D2 6 x 0.6/0.58 um, MP* 0.6 um,
# D1 0.3 um; the two-high stack MNA/MNB at 0.6 um each is enough: the full
# truth table is right at 50 MHz at all three corners (make test: nand2_*).
cell NAND2_X1
set wp   0.6u
set wn   0.6u
set wd1  0.3u
set wd2  0.6u
set ld2  0.58u
set nfd2 6
pin A input
pin B input
pin Y output
pin VPHI power
pin VPHIB ground
pin VSS ground
pin VDD power
net X N1
# n row: D2's fingers share X with each other and with the bottom of the stack:
#   [X] D2 [VPHIB] ... D2 [X] MNB [N1] MNA [Y]
ndiode D2 X VPHIB  w=$wd2 l=$ld2 nf=$nfd2
nmos   MNB B X N1  w=$wn
nmos   MNA A N1 Y  w=$wn
# p row, moved right so that MPB and MPA share MNB's and MNA's gate slots
# (one pad each on the middle track, leaving the n pad track to X):
#   [Y] MPB [VPHI] MPA [Y] D1 [VPHI]
break p 12
pmos   MPB B Y VPHI w=$wp
pmos   MPA A VPHI Y w=$wp
pdiode D1 VPHI Y flip w=$wd1

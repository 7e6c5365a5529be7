# BUF X1, 2PASCL: two 2PASCL inverters in series (A -> N1 -> Y), each with its
# own D1 (output to VPHI, hold-phase discharge) and D2 (beside its nMOS, to
# VPHIB, evaluation-phase discharge); orientations as in inv_x1.sym.
cell BUF_X1
set wp   0.6u
set wn   0.6u
set wd1  0.3u
set wd2  0.6u
set ld2  0.58u
set nfd2 6
pin A input
pin Y output
pin VPHI power
pin VPHIB ground
pin VSS ground
pin VDD power
net N1 XA XB
# Two INV_X1 stages side by side, each laid out as INV_X1 (see its source for
# the sizes and why), the second 16 slots to the right of the first.
# n row: [XA] D2A [VPHIB] ... [XA] MNA [N1] | [XB] D2B [VPHIB] ... [XB] MNB [Y]
ndiode D2A XA VPHIB w=$wd2 l=$ld2 nf=$nfd2
nmos   MNA A XA N1  w=$wn
break n
ndiode D2B XB VPHIB w=$wd2 l=$ld2 nf=$nfd2
nmos   MNB N1 XB Y  w=$wn
# p row: [VPHI] MPA [N1] D1A [VPHI] | [VPHI] MPB [Y] D1B [VPHI]
break p 12
pmos   MPA A VPHI N1  w=$wp
pdiode D1A VPHI N1 flip w=$wd1
break p 10
pmos   MPB N1 VPHI Y  w=$wp
pdiode D1B VPHI Y flip w=$wd1

# BUF X1, 2PASCL: two 2PASCL inverters in series (A -> N1 -> Y), each with its
# own D1 (output to VPHI, hold-phase discharge) and D2 (beside its nMOS, to
# VPHIB, evaluation-phase discharge); orientations as in inv_x1.sym.
cell BUF_X1
set wp  0.5u
set wn  0.5u
set wd1 0.3u
set wd2 0.5u
set ld2 0.13u
pin A input
pin Y output
pin VPHI power
pin VPHIB ground
pin VSS ground
pin VDD power
net N1 XA XB
# p row: [VPHI] D1A [N1] MPA [VPHI] | [VPHI] MPB [Y] D1B [VPHI]
pdiode D1A VPHI N1       w=$wd1
pmos   MPA A N1 VPHI     w=$wp
break p
pmos   MPB N1 VPHI Y     w=$wp
pdiode D1B VPHI Y flip   w=$wd1
# n row: [VPHIB] D2A [XA] MNA [N1] | [Y] MNB [XB] D2B [VPHIB]
ndiode D2A XA VPHIB flip w=$wd2 l=$ld2
nmos   MNA A XA N1       w=$wn
break n
nmos   MNB N1 Y XB       w=$wn
ndiode D2B XB VPHIB      w=$wd2 l=$ld2

# INV X1, 2PASCL (Anuar, Takahashi, Sekine, Fig. 9): static CMOS with the power
# clock VPHI in place of VDD and VPHIB in place of ground, plus two MOS diodes.
#
# Diode orientation, from the papers' phases:
#  - Evaluation (VPHI rises to 1.2 V, VPHIB falls to 0 V): a HIGH output whose
#    nMOS is on discharges "via nMOS and D2" into VPHIB. Current runs
#    Y -> MN -> X -> D2 -> VPHIB, so D2 conducts from X to VPHIB: a
#    diode-connected nMOS with gate and drain on X, source on VPHIB.
#  - Hold (VPHI falls to 0.6 V): a HIGH output whose pMOS is on "discharges
#    via D1" back into the falling VPHI. Current runs Y -> D1 -> VPHI, so D1
#    conducts from Y to VPHI: a diode-connected pMOS (the paper's pMOS diode at
#    the output) with source on Y, gate and drain on VPHI. It sits in the NWell
#    tied to VPHI, like the pMOS tree.
# The charging path (VPHI -> MP -> Y) has no diode: that is the point of 2PASCL.
#
# Sizes are set here so that re-sizing is a one-line change; the simulation
# issue tunes them. Bodies: pMOS on VPHI (NWell), nMOS on VSS (p-taps).
cell INV_X1
set wp   0.6u
set wd1  0.3u
set wn   0.6u
set wd2  0.6u
set ld2  0.58u
set nfd2 6
pin A input
pin Y output
pin VPHI power
pin VPHIB ground
pin VSS ground
pin VDD power
net X
# n row: the D2 fingers share their X diffusions with each other and with MN:
#   [X] D2 [VPHIB] D2 [X] ... D2 [X] MN [Y]
ndiode D2 X VPHIB  w=$wd2 l=$ld2 nf=$nfd2
nmos   MN A X Y    w=$wn
# p row, moved right so that MP's gate shares MN's slot (one pad on the middle
# track, leaving the n pad track to X) and Y sits above MN's Y column:
#   [VPHI] MP [Y] D1 [VPHI]
break p 12
pmos   MP A VPHI Y w=$wp
pdiode D1 VPHI Y flip w=$wd1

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
# Sizes (one `set` line each; checked by `make test`: chain_* and nand2_*,
# 4 x INV_X1 with 0.01 pF at 50 MHz, right logic at mos_tt 27 C, mos_ss 125 C
# and mos_ss 27 C on the Magic-extracted cell):
#  - D2 is what sets the speed: a low output falls through MN and D2 late in
#    the evaluation ramp, and a diode-connected lv nMOS at the slow corner
#    barely conducts at 0.5 V (mos_ss 27 C: ~0.05 uA per um at L = 0.5 um).
#    D2 = 6 fingers x 0.6 um at L = 0.58 um: longer than minimum because the
#    threshold falls with length (reverse short-channel effect), 0.58 um being
#    the longest gate one site holds; six fingers for width. With minimum D2
#    (0.5/0.13) the chain fails even at mos_tt (last stage low at 0.79 V).
#  - MN 0.6 um, one finger: wider MN loads the stage before more than it helps.
#  - MP 0.6 um: enough to lift a 0.01 pF output to >= 1.0 V by the peak; a
#    wider pMOS loads the previous stage.
#  - D1 0.3 um (minimum): it only returns charge in the hold phase; a larger
#    D1 only adds output capacitance.
# Bodies: pMOS on VPHI (NWell), nMOS on VSS (p-taps).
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

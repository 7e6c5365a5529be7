# FA X1, 2PASCL full adder: S = A xor B xor CI, CO = majority(A, B, CI).
#
# Topology: the mirror adder (28 transistors), its stacks unshared, one D2.
#  - stage 1, the carry gate on the pins: COB = !(A B + A CI + B CI), the
#    pull-down three 2-nMOS stacks X..COB on {A,B} {A,CI} {B,CI}, the pull-up
#    the same stacks VPHI..COB (majority is self-dual: the mirror structure
#    is its complement);
#  - stage 2, the sum gate: SN = !(A B CI + COB (A + B + CI)), the pull-down
#    a 3-nMOS stack {A,B,CI} and three 2-nMOS stacks {COB,A} {COB,B}
#    {COB,CI} X..SN, the pull-up the same stacks VPHI..SN;
#  - the output inverters CO = !COB, S = !SN.
#  The stacks are unshared (COB (A + B + CI) written as three stacks) so
#  that every internal node joins two devices only: each is a `node` (an
#  uncontacted diffusion between two gates on neighbouring slots), and only
#  X, COB, SN, S, CO, VPHI columns and the gate pads are wired.
# Why this form (hand CDLs, truth-table bench at mos_ss 27 C, 50 MHz, inputs
# through INV_X1, 10 fF and a further INV_X1 on each output):
#  - the depth-2 adder (input inverters, S as one complex gate on both
#    polarities of A, B, CI) was right but with 15 mV to spare at mos_ss 27 C,
#    and it could not be routed: its sum gate needs six literal nets plus X
#    and S across every column, over the Metal1 tracks the row leaves (git
#    history: docs/pending/fa_x1);
#  - the mirror adder with one D2 per stage (git history) was wrong at
#    mos_ss 27 C; with ONE shared D2 (the four stages fall at different
#    moments, each borrows the whole diode) it is right at the three corners
#    with about 170 mV to spare (worst low 0.33 V, worst high 1.197 V at
#    mos_ss 27 C) and needs only A, B, CI, COB, SN and X across the sum gate.
# Sizes (same bench): carry and sum nMOS 0.5 um, pMOS 0.71 um (the widest p
# finger); the output inverters pMOS two fingers of 0.71 um (one finger with
# an nMOS of 0.8 um left the further INV_X1 after S at 0.475 V low), nMOS
# two of 0.3 um; D1 0.3 um; D2 12 fingers of 2.35/0.58 um (worst low at
# mos_ss 27 C: 10 fingers 0.364 V, 12 fingers 0.333 V, 16 fingers 0.322 V).
# Layout (62 sites): D1 on COB at the left end, beside the carry stacks'
# first COB column (COB reaches the sum stacks, its inverter and this D1:
# with the D1 over D2 at the right end, COB spanned the cell and was the one
# net left unrouted); the carry stacks, a `break 2` gap, the sum stacks with
# COB next to SN (two COB pads beside one SN column share a Metal1 link on
# the pad track), the output inverters, D2 with D1 on S, CO, SN above it (a
# p gate on VPHI sits over any n gate). The order was found by a search over
# the stack order, the gate order inside each stack and the gaps; series
# order from X: B-A, A-CI, B-CI (carry), A-B-CI, A-COB, B-COB, CI-COB (sum),
# as in the hand CDL.
# Bodies: pMOS on VPHI, nMOS on VSS.
# Status (docs/pending/README.md): routed, kit DRC 0, kit LVS PASS; the
# EXTRACTED truth table is wrong at mos_tt 27 C (S late where all inputs
# flip), so it is not a library cell yet.
cell FA_X1
set wpc  0.71u
set wnc  0.5u
set wps  0.71u
set wns  0.5u
set wpi  0.71u
set wni  0.3u
set wd1  0.3u
set wd2  2.35u
set ld2  0.58u
set nd2  12
pin A input
pin B input
pin CI input
pin S output
pin CO output
pin VPHI power
pin VPHIB ground
pin VSS ground
pin VDD power
net X COB SN
node NC1_1 PC1_1 NC3_1 PC3_1 NC2_1 PC2_1 NS3_1 PS3_1 NS2_1 PS2_1 NS1_1 NS1_2 PS1_1 PS1_2 NS4_1 PS4_1
pcontacts high
break n 2
nmos MNC10 A COB NC1_1 w=$wnc
nmos MNC11 B NC1_1 X w=$wnc
break n 2
nmos MNC30 B X NC3_1 w=$wnc
nmos MNC31 CI NC3_1 COB w=$wnc
nmos MNC20 CI COB NC2_1 w=$wnc
nmos MNC21 A NC2_1 X w=$wnc
nmos MNS30 B X NS3_1 w=$wns
nmos MNS31 COB NS3_1 SN w=$wns
nmos MNS20 COB SN NS2_1 w=$wns
nmos MNS21 A NS2_1 X w=$wns
nmos MNS10 A X NS1_1 w=$wns
nmos MNS11 B NS1_1 NS1_2 w=$wns
nmos MNS12 CI NS1_2 SN w=$wns
nmos MNS40 COB SN NS4_1 w=$wns
nmos MNS41 CI NS4_1 X w=$wns
nmos MNI2 COB X CO w=$wni nf=2
nmos MNI1 SN X S w=$wni nf=2
ndiode D2 X VPHIB w=$wd2 l=$ld2 nf=$nd2
pdiode D1COB VPHI COB w=$wd1
pmos MPC10 A COB PC1_1 w=$wpc
pmos MPC11 B PC1_1 VPHI w=$wpc
break p 2
pmos MPC30 B VPHI PC3_1 w=$wpc
pmos MPC31 CI PC3_1 COB w=$wpc
pmos MPC20 CI COB PC2_1 w=$wpc
pmos MPC21 A PC2_1 VPHI w=$wpc
pmos MPS30 B VPHI PS3_1 w=$wps
pmos MPS31 COB PS3_1 SN w=$wps
pmos MPS20 COB SN PS2_1 w=$wps
pmos MPS21 A PS2_1 VPHI w=$wps
pmos MPS10 A VPHI PS1_1 w=$wps
pmos MPS11 B PS1_1 PS1_2 w=$wps
pmos MPS12 CI PS1_2 SN w=$wps
pmos MPS40 COB SN PS4_1 w=$wps
pmos MPS41 CI PS4_1 VPHI w=$wps
pmos MPI2 COB VPHI CO w=$wpi nf=2
pmos MPI1 SN VPHI S w=$wpi nf=2
pdiode D1S   VPHI S         w=$wd1
break p
pdiode D1CO  VPHI CO flip   w=$wd1
pdiode D1SN  VPHI SN        w=$wd1

* FA_X1, 2PASCL full adder: S = A xor B xor CI, CO = majority(A, B, CI).
* Written by hand from the topology (the mirror adder), not from the layout;
* the reasoning and the sizes are in fa_x1.sym.
*  - stage 1, the carry gate: COB = !(A B + A CI + B CI), the pull-down as
*    three 2-nMOS series stacks from X to COB on {A,B} {A,CI} {B,CI}, the
*    pull-up as three 2-pMOS stacks from VPHI to COB on the same sets
*    (majority is self-dual, so the mirror structure is the complement);
*  - stage 2, the sum gate: SN = !(A B CI + COB (A + B + CI)), the pull-down
*    as a 3-nMOS stack {A,B,CI} and three 2-nMOS stacks {COB,A} {COB,B}
*    {COB,CI} from X to SN, the pull-up the same stacks from VPHI to SN (the
*    mirror adder's sum gate, S = A B CI + !CO (A + B + CI), so S = !SN);
*  - stage 2/3, the output inverters: CO = !COB, S = !SN.
* Series order inside each stack, from X (VPHI) to the output: B-A, A-CI,
* B-CI (carry); A-B-CI, A-COB, B-COB, CI-COB (sum).
* Unshared stacks (A + B + CI written as three stacks, each with its own
* COB device) so that no internal node is shared by more than two devices.
* Diodes: D1 (pMOS, gate and drain VPHI) on every stage output COB, SN, CO,
* S; one D2 (12 x 2.35/0.58 um) from the common nMOS node X to VPHIB for all
* four stages.
* Bodies: pMOS on VPHI, nMOS on VSS.
.SUBCKT FA_X1 A B CI S CO VPHI VPHIB VSS VDD
* carry gate: COB = !(A B + A CI + B CI)
MNC1  NC1  B   X    VSS  sg13_lv_nmos w=0.5u l=0.13u
MNC2  COB  A   NC1  VSS  sg13_lv_nmos w=0.5u l=0.13u
MNC3  NC2  A   X    VSS  sg13_lv_nmos w=0.5u l=0.13u
MNC4  COB  CI  NC2  VSS  sg13_lv_nmos w=0.5u l=0.13u
MNC5  NC3  B   X    VSS  sg13_lv_nmos w=0.5u l=0.13u
MNC6  COB  CI  NC3  VSS  sg13_lv_nmos w=0.5u l=0.13u
MPC1  PC1  B   VPHI VPHI sg13_lv_pmos w=0.71u l=0.13u
MPC2  COB  A   PC1  VPHI sg13_lv_pmos w=0.71u l=0.13u
MPC3  PC2  A   VPHI VPHI sg13_lv_pmos w=0.71u l=0.13u
MPC4  COB  CI  PC2  VPHI sg13_lv_pmos w=0.71u l=0.13u
MPC5  PC3  B   VPHI VPHI sg13_lv_pmos w=0.71u l=0.13u
MPC6  COB  CI  PC3  VPHI sg13_lv_pmos w=0.71u l=0.13u
* sum gate: SN = !(A B CI + COB A + COB B + COB CI)
MNS1  NS1  A   X    VSS  sg13_lv_nmos w=0.5u l=0.13u
MNS2  NS2  B   NS1  VSS  sg13_lv_nmos w=0.5u l=0.13u
MNS3  SN   CI  NS2  VSS  sg13_lv_nmos w=0.5u l=0.13u
MNS4  NS3  A   X    VSS  sg13_lv_nmos w=0.5u l=0.13u
MNS5  SN   COB NS3  VSS  sg13_lv_nmos w=0.5u l=0.13u
MNS6  NS4  B   X    VSS  sg13_lv_nmos w=0.5u l=0.13u
MNS7  SN   COB NS4  VSS  sg13_lv_nmos w=0.5u l=0.13u
MNS8  NS5  CI  X    VSS  sg13_lv_nmos w=0.5u l=0.13u
MNS9  SN   COB NS5  VSS  sg13_lv_nmos w=0.5u l=0.13u
MPS1  PS1  A   VPHI VPHI sg13_lv_pmos w=0.71u l=0.13u
MPS2  PS2  B   PS1  VPHI sg13_lv_pmos w=0.71u l=0.13u
MPS3  SN   CI  PS2  VPHI sg13_lv_pmos w=0.71u l=0.13u
MPS4  PS3  A   VPHI VPHI sg13_lv_pmos w=0.71u l=0.13u
MPS5  SN   COB PS3  VPHI sg13_lv_pmos w=0.71u l=0.13u
MPS6  PS4  B   VPHI VPHI sg13_lv_pmos w=0.71u l=0.13u
MPS7  SN   COB PS4  VPHI sg13_lv_pmos w=0.71u l=0.13u
MPS8  PS5  CI  VPHI VPHI sg13_lv_pmos w=0.71u l=0.13u
MPS9  SN   COB PS5  VPHI sg13_lv_pmos w=0.71u l=0.13u
* output inverters
MNI1  S    SN  X    VSS  sg13_lv_nmos w=0.6u l=0.13u
MPI1  S    SN  VPHI VPHI sg13_lv_pmos w=1.42u l=0.13u
MNI2  CO   COB X    VSS  sg13_lv_nmos w=0.6u l=0.13u
MPI2  CO   COB VPHI VPHI sg13_lv_pmos w=1.42u l=0.13u
* D1 on every stage output, the one shared D2
MD1COB VPHI VPHI COB VPHI sg13_lv_pmos w=0.3u l=0.13u
MD1SN  VPHI VPHI SN  VPHI sg13_lv_pmos w=0.3u l=0.13u
MD1CO  VPHI VPHI CO  VPHI sg13_lv_pmos w=0.3u l=0.13u
MD1S   VPHI VPHI S   VPHI sg13_lv_pmos w=0.3u l=0.13u
MD2    X    X    VPHIB VSS sg13_lv_nmos w=28.2u l=0.58u
.ENDS FA_X1

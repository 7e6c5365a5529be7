* TIELO: LO held at VSS through an nMOS kept on by VDD. By hand.
.SUBCKT TIELO LO VPHI VPHIB VSS VDD
MN LO VDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS TIELO

* TIEHI: HI follows VPHI through an always-on pMOS (gate on VSS). By hand.
.SUBCKT TIEHI HI VPHI VPHIB VSS VDD
MP HI VSS VPHI VPHI sg13_lv_pmos w=0.5u l=0.13u
.ENDS TIEHI

* FILL1: rails only; no devices.
.SUBCKT FILL1 VPHI VPHIB VSS VDD
.ENDS FILL1

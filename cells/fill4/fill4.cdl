* FILL4: rails only; no devices.
.SUBCKT FILL4 VPHI VPHIB VSS VDD
.ENDS FILL4

* FILL2: rails only; no devices.
.SUBCKT FILL2 VPHI VPHIB VSS VDD
.ENDS FILL2

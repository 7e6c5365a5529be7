* TAP: body ties only (n-tap to VPHI, p-tap to VSS); no devices.
.SUBCKT TAP VPHI VPHIB VSS VDD
.ENDS TAP

# TAP: the only cell with body ties. The n-tap ties the NWell to VPHI (the
# pMOS sources' supply, so no junction ever forward-biases), the p-tap ties the
# substrate to VSS (0 V DC, the lowest potential: VPHIB swings to 0.6 V and
# would lift the nMOS bodies). Logic cells are tapless and sit between TAP
# columns at the template's tap_pitch_sites (LU.a/LU.b). The always-on VDD
# Metal2 rail runs through full width; the block's vertical Metal2 PDN stripes
# are placed over the TAP columns and strap it there.
cell TAP
pin VPHI power
pin VPHIB ground
pin VSS ground
pin VDD power
ntap VPHI
ptap VSS

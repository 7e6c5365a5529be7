# FILL1: 1 site(s) of rails, NWell and pSD only, so rows stay continuous.
cell FILL1
sites 1
pin VPHI power
pin VPHIB ground
pin VSS ground
pin VDD power

# FILL2: 2 site(s) of rails, NWell and pSD only, so rows stay continuous.
cell FILL2
sites 2
pin VPHI power
pin VPHIB ground
pin VSS ground
pin VDD power

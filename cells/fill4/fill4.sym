# FILL4: 4 site(s) of rails, NWell and pSD only, so rows stay continuous.
cell FILL4
sites 4
pin VPHI power
pin VPHIB ground
pin VSS ground
pin VDD power

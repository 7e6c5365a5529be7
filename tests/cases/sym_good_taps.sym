cell TAPS
pin VPHI power
pin VSS ground
ntap VPHI
ntap VPHI
ptap VSS

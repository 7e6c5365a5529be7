# TIEHI: a constant 1 for a 2PASCL input. It ties to VPHI through a pMOS that is
# always on (gate on VSS, 0 V DC): the output then follows VPHI, which is the
# source of every pMOS it drives, so a driven pMOS never conducts (Vgs = 0) in
# either phase, while a driven nMOS sees up to 1.2 V in the evaluation peak.
# Not VDD: a p+ source on 1.2 V DC inside an NWell on VPHI (down to 0.6 V)
# would forward-bias its junction; and the gate oxide sees no supply directly.
cell TIEHI
pin HI output
pin VPHI power
pin VPHIB ground
pin VSS ground
pin VDD power
pmos MP VSS VPHI HI w=0.5u

# Magic parasitic extraction of one cell from a GDS, driven by sim/pex.py.
# Input from the environment (Magic's batch mode takes no script arguments):
#   OTADIA_GDS   the GDS the engine (or the kit) wrote
#   OTADIA_CELL  the cell to extract
#   OTADIA_OUT   the SPICE file to write
# Coupling capacitances are all kept (cthresh 0): a 2PASCL output is judged at
# its level, and a few fF decide whether a low stays below 0.5 V.
gds read $env(OTADIA_GDS)
load $env(OTADIA_CELL)
select top cell
extract do local
extract all
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice -o $env(OTADIA_OUT)
quit -noprompt

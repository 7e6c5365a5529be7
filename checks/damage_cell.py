"""klayout -zz -r checks/damage_cell.py -rd in=CELL.gds -rd out=CELL.gds -rd damage=KIND

Planted faults on a copy of a generated cell (the original is not touched):
  diode_cont  remove the contact on the D1 diode's gate pad (the leftmost
              contact on GatPoly, outside Activ, in the NWell half of the row)
"""
import sys

import pya


def fail(msg):
    print(f"damage_cell: {msg}", file=sys.stderr)
    sys.exit(1)


ly = pya.Layout()
ly.read(globals()["in"])
top = ly.top_cell()
cont = top.shapes(ly.layer(6, 0))
poly = pya.Region(top.shapes(ly.layer(5, 0)))
activ = pya.Region(top.shapes(ly.layer(1, 0)))
nwell = pya.Region(top.shapes(ly.layer(31, 0)))
kind = globals().get("damage")
if kind == "diode_cont":
    cands = [s for s in cont.each()
             if not (pya.Region(s.box) & poly).is_empty() and (pya.Region(s.box) & activ).is_empty()
             and not (pya.Region(s.box) & nwell).is_empty()]
    if not cands:
        fail("no gate contact in the NWell half")
    victim = min(cands, key=lambda s: s.box.left)
    cont.erase(victim)
else:
    fail(f"unknown damage '{kind}'")
ly.write(globals()["out"])
print(f"damage_cell: {kind}: removed one contact from {top.name}")

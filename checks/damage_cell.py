"""klayout -zz -r checks/damage_cell.py -rd in=CELL.gds -rd out=CELL.gds -rd damage=KIND

Planted faults on a copy of a generated cell (the original is not touched):
  diode_cont  remove the contact on the D1 diode's gate pad: the leftmost
              gate contact (on GatPoly, outside Activ) whose poly lies wholly
              in the NWell, i.e. a p-only gate (logic gates share their poly
              with an n gate in these cells; D1 is the p row's only diode)
  vphib_open  remove every Via1 on the VPHIB rail: D2 no longer reaches the
              clock it discharges into (an inner path cut; the chain must fail)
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
    p_only = poly.merged().inside(nwell)
    cands = [s for s in cont.each()
             if not (pya.Region(s.box) & p_only).is_empty() and (pya.Region(s.box) & activ).is_empty()]
    if not cands:
        fail("no contact on a p-only gate")
    victim = min(cands, key=lambda s: s.box.left)
    cont.erase(victim)
elif kind == "vphib_open":
    vias = top.shapes(ly.layer(19, 0))
    rail = [s.box for s in top.shapes(ly.layer(8, 0)).each() if s.box.bottom <= 0 and s.box.width() == top.bbox().width()]
    if not rail:
        fail("no VPHIB rail (a full-width Metal1 shape at the bottom edge)")
    victims = [s for s in vias.each() if s.box.inside(rail[0])]
    if not victims:
        fail("no Via1 on the VPHIB rail")
    for v in victims:
        vias.erase(v)
else:
    fail(f"unknown damage '{kind}'")
ly.write(globals()["out"])
print(f"damage_cell: {kind}: damaged a copy of {top.name}")

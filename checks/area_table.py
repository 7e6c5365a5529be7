"""klayout -zz -r checks/area_table.py -rd cells=DIR -rd out=FILE

Prints the library's cells with width in sites and area (from each cell's
prBoundary) beside the kit cell of the same function (from the kit's LEF). A
cell whose kit counterpart is a composite (its toml's kit_netlist) is beside
the sum of the LEF areas of the kit cells it instantiates (as if abutted in a
row, no wiring), named 'a + b' (footnoted)."""
import os
import sys

import pya

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "sim"))
from kit_cells import KIT_CELL as KIT, KIT_CELLS, kit_area, kit_sizes  # noqa: E402

sizes = kit_sizes()

rows = []
for f in sorted(os.listdir(cells)):  # noqa: F821
    if not f.endswith(".gds") or "." in f[:-4]:
        continue
    ly = pya.Layout()
    ly.read(os.path.join(cells, f))  # noqa: F821
    top = ly.top_cell()
    b = top.bbox_per_layer(ly.layer(189, 4))
    w, h = b.width() * ly.dbu, b.height() * ly.dbu
    sites = round(w / 0.48)
    kit = KIT.get(top.name, "-")
    ka = kit_area(KIT_CELLS.get(top.name), sizes)
    rows.append((top.name, sites, w * h, kit, ka, (w * h / ka) if ka else None))

lines = [f"{'cell':<11} {'sites':>5} {'area um2':>9}   {'kit cell':<30} {'kit um2':>8} {'ratio':>6}"]
for name, sites, area, kit, ka, ratio in rows:
    lines.append(f"{name:<11} {sites:>5} {area:>9.3f}   {kit:<30} {ka if ka else float('nan'):>8.3f} "
                 f"{ratio if ratio else float('nan'):>6.2f}")
if any(" + " in r[3] for r in rows):
    lines.append("kit um2 of 'a + b': the sum of those kit cells' LEF areas (the composite of the cell's "
                 "kit_netlist, abutted, no wiring)")
report = "\n".join(lines) + "\n"
with open(out, "w") as fh:  # noqa: F821
    fh.write(report)
print(report, end="")

"""klayout -zz -r checks/area_table.py -rd cells=DIR -rd out=FILE

Prints the library's cells with width in sites and area (from each cell's
prBoundary) beside the kit cell of the same function (from the kit's LEF)."""
import os
import sys

import pya

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "sim"))
from kit_cells import KIT_CELL as KIT, kit_sizes  # noqa: E402

kit_area = {k: w * h for k, (w, h) in kit_sizes().items()}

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
    ka = kit_area.get(kit)
    rows.append((top.name, sites, w * h, kit, ka, (w * h / ka) if ka else None))

lines = [f"{'cell':<10} {'sites':>5} {'area um2':>9}   {'kit cell':<16} {'kit um2':>8} {'ratio':>6}"]
for name, sites, area, kit, ka, ratio in rows:
    lines.append(f"{name:<10} {sites:>5} {area:>9.3f}   {kit:<16} {ka if ka else float('nan'):>8.3f} "
                 f"{ratio if ratio else float('nan'):>6.2f}")
report = "\n".join(lines) + "\n"
with open(out, "w") as fh:  # noqa: F821
    fh.write(report)
print(report, end="")

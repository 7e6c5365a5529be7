"""klayout -zz -r checks/cell_arrays.py -rd cells=DIR -rd out=DIR [-rd only=NAME,NAME]

From the generated cell GDS files (DIR/<name>.gds, top cell = the cell) builds:
  contexts.gds   every cell placed between two TAP cells, each context apart
  array.gds      the abutment array: every cell beside every cell (itself
                 included) left-right in R0 and MY, rows stacked R0/MX so that
                 VPHI meets VPHI and VPHIB meets VPHIB, a TAP column at most
                 every tap_pitch sites, as OpenROAD places them
  lvs/<name>.gds + lvs/<name>.cdl
                 TAP + cell + TAP (the taps name the bodies) and a netlist that
                 wraps the cell's hand CDL, never derived from the layout
"""
import os
import re
import sys

import pya

cells_dir = globals().get("cells")
out_dir = globals().get("out")
repo = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))


def fail(msg):
    print(f"cell_arrays: {msg}", file=sys.stderr)
    sys.exit(1)


def template_value(key):
    for line in open(os.path.join(repo, "template", "row.tmpl")):
        f = line.split("#")[0].split()
        if len(f) == 2 and f[0] == key:
            return float(f[1])
    fail(f"template/row.tmpl has no {key}")


SITE = round(template_value("site_width") * 1000)
H = round(template_value("row_height") * 1000)
TAP_PITCH = int(template_value("tap_pitch_sites"))

names = sorted(f[:-4] for f in os.listdir(cells_dir) if f.endswith(".gds") and "." not in f[:-4])
if "tap" not in names:
    fail(f"{cells_dir}/tap.gds is missing")
os.makedirs(os.path.join(out_dir, "lvs"), exist_ok=True)


def load_library():
    ly = pya.Layout()
    ly.dbu = 0.001
    cells = {}
    for n in names:
        tmp = pya.Layout()
        tmp.read(os.path.join(cells_dir, n + ".gds"))
        top = tmp.top_cell()
        c = ly.create_cell(top.name)
        c.copy_tree(top)
        cells[n] = c
    return ly, cells


def width(cell, ly):
    b = cell.bbox_per_layer(ly.layer(189, 4))
    if b.empty() or b.width() % SITE or b.height() != H:
        fail(f"cell {cell.name}: prBoundary {b} is not whole sites by {H} nm")
    return b.width()


def place(top, cell, x, y, mirror_y=False, mirror_x=False, w=0):
    """R0, MY (mirror about the cell's vertical centre line) or MX (the row flipped)."""
    if mirror_x and mirror_y:
        t = pya.Trans(pya.Trans.R180, x + w, y + H)
    elif mirror_y:
        t = pya.Trans(pya.Trans.M90, x + w, y)
    elif mirror_x:
        t = pya.Trans(pya.Trans.M0, x, y + H)
    else:
        t = pya.Trans(x, y)
    top.insert(pya.CellInstArray(cell.cell_index(), t))


# ---- contexts: TAP | cell | TAP ------------------------------------------------
ly, lib = load_library()
tap = lib["tap"]
tw = width(tap, ly)
top = ly.create_cell("CONTEXTS")
for k, n in enumerate(names):
    c = lib[n]
    y = k * 3 * H
    place(top, tap, 0, y)
    place(top, c, tw, y)
    place(top, tap, tw + width(c, ly), y)
ly.write(os.path.join(out_dir, "contexts.gds"))

# ---- abutment array ----------------------------------------------------------------
ly, lib = load_library()
tap = lib["tap"]
top = ly.create_cell("ARRAY")
pairs = []
for a in names:
    for b in names:
        for ma, mb in ((False, False), (False, True), (True, False), (True, True)):
            pairs.append((a, ma, b, mb))
rows = []
row, used = [], 0
for a, ma, b, mb in pairs:
    need = (width(lib[a], ly) + width(lib[b], ly)) // SITE
    if used + need > TAP_PITCH - tw // SITE:
        rows.append(row)
        row, used = [], 0
    row.append((a, ma))
    row.append((b, mb))
    used += need
rows.append(row)
for r, items in enumerate(rows):
    mx = r % 2 == 1  # R0, MX, R0, ...: rows share VPHI, then VPHIB
    y = r * H
    x = 0
    place(top, tap, x, y, mirror_x=mx, w=tw)
    x += tw
    for n, my in items:
        w = width(lib[n], ly)
        place(top, lib[n], x, y, mirror_y=my, mirror_x=mx, w=w)
        x += w
    place(top, tap, x, y, mirror_x=mx, w=tw)
ly.write(os.path.join(out_dir, "array.gds"))
print(f"cell_arrays: {len(pairs)} abutted pairs in {len(rows)} rows")

# ---- LVS wrappers ------------------------------------------------------------------
for n in names:
    ly, lib = load_library()
    c = lib[n]
    cdl = os.path.join(repo, "cells", n, n + ".cdl")
    text = open(cdl).read()
    m = re.search(r"^\.SUBCKT\s+(\S+)\s+(.*)$", text, re.M | re.I)
    if not m:
        fail(f"{cdl}: no .SUBCKT line")
    ports = m.group(2).split()
    wrap = ly.create_cell(f"LVS_{c.name}")
    place(wrap, lib["tap"], 0, 0)
    place(wrap, c, tw, 0)
    place(wrap, lib["tap"], tw + width(c, ly), 0)
    # Only the wrapper and what it uses: other cells are not written.
    for other in [x for x in ly.each_cell() if x.cell_index() not in (wrap.cell_index(), c.cell_index(), lib["tap"].cell_index())]:
        ly.delete_cell(other.cell_index())
    ly.write(os.path.join(out_dir, "lvs", n + ".gds"))
    with open(os.path.join(out_dir, "lvs", n + ".cdl"), "w") as f:
        f.write(f"* LVS wrapper: TAP + {c.name} + TAP; the cell is its hand CDL {cdl}\n")
        f.write(text + "\n")
        f.write(".SUBCKT TAP VPHI VPHIB VSS VDD\n.ENDS TAP\n" if n != "tap" else "")
        f.write(f".SUBCKT LVS_{c.name} {' '.join(ports)}\n")
        f.write(f"XL VPHI VPHIB VSS VDD TAP\nXC {' '.join(ports)} {c.name}\nXR VPHI VPHIB VSS VDD TAP\n")
        f.write(f".ENDS LVS_{c.name}\n")

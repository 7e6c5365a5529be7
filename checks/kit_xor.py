"""klayout -zz -r checks/kit_xor.py -rd cells=build/cells [-rd kit=KIT.gds]

Otadia cells must not be copies of the kit's standard cells. For every Otadia
cell (build/cells/*.gds whose name has no extra dot, one top cell each) and
every cell of the kit's sg13g2_stdcell.gds, the layers Activ (1/0), GatPoly
(5/0) and Metal1 (8/0) are compared flattened: the Otadia cell in each of the
orientations R0, MX, MY, R180 against the kit cell in R0, each aligned so the
lower-left of the bounding box of those three layers is the origin (not the
prBoundary: a copy whose boundary was redrawn is still a copy).
A pair is "equal" when the XOR on all three layers is empty (and the cells are
not empty on all three layers). Any equal pair fails the check (exit 1).

Pre-check: a pair is skipped when the transformed layer bounding boxes differ
in size: equal layers have equal boxes, so the skip cannot hide a copy.
"""
import glob
import os
import sys
import time

import pya

LAYERS = [(1, 0), (5, 0), (8, 0)]          # Activ, GatPoly, Metal1
ORIENTS = [("R0", pya.Trans.R0), ("MX", pya.Trans.M0),   # M0: mirror at x axis
           ("MY", pya.Trans.M90), ("R180", pya.Trans.R180)]  # M90: mirror at y axis
DBU = 0.001                                  # common grid for the comparison


def fail(msg):
    sys.stdout.flush()
    print(f"kit_xor: {msg}", file=sys.stderr)
    sys.stderr.flush()
    sys.exit(1)


def cell_data(ly, cell, where):
    """Bounding box of the compared layers and their flattened regions, in DBU units."""
    scale = pya.ICplxTrans(ly.dbu / DBU)   # identity when the file's dbu is 1 nm
    regs = []
    for ln, dt in LAYERS:
        li = ly.find_layer(ln, dt)
        r = pya.Region(cell.begin_shapes_rec(li)) if li is not None else pya.Region()
        regs.append(r.transformed(scale).merged())
    box = pya.Box()
    for r in regs:
        box += r.bbox()
    return box, regs


def aligned(box, regs, t):
    """Apply orientation t, then move the transformed box's lower-left to 0,0."""
    tb = box.transformed(t)
    shift = pya.Trans(-tb.left, -tb.bottom)
    full = shift * t
    return tb.transformed(shift), [r.transformed(full) for r in regs]


t0 = time.time()
cells_dir = globals().get("cells", "build/cells")
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "sim"))
from kit_cells import kit_gds  # noqa: E402

try:
    kit = globals().get("kit") or kit_gds()
except RuntimeError as e:
    fail(f"no -rd kit=... given and {e}")
if not os.path.isfile(kit):
    fail(f"kit GDS not found: {kit}")

files = sorted(f for f in glob.glob(os.path.join(cells_dir, "*.gds"))
               if os.path.basename(f).count(".") == 1)
if not files:
    fail(f"no cells in {cells_dir}")

# Kit cells in R0, aligned, grouped by boundary size.
kly = pya.Layout()
kly.read(kit)
kit_by_size = {}
nkit = 0
for c in kly.each_cell():
    box, regs = aligned(*cell_data(kly, c, kit), pya.Trans.R0)
    kit_by_size.setdefault((box.width(), box.height()), []).append((c.name, regs))
    nkit += 1
if nkit == 0:
    fail(f"no cells in {kit}")

matches = []
for f in files:
    ly = pya.Layout()
    ly.read(f)
    tops = ly.top_cells()
    if len(tops) != 1:
        fail(f"{f}: expected one top cell, found {len(tops)}")
    top = tops[0]
    box, regs = cell_data(ly, top, f)
    found = []
    compared = 0
    for oname, t in ORIENTS:
        obox, oregs = aligned(box, regs, t)
        for kname, kregs in kit_by_size.get((obox.width(), obox.height()), []):
            compared += 1
            if all(r.is_empty() for r in oregs) and all(r.is_empty() for r in kregs):
                continue
            if all((a ^ b).is_empty() for a, b in zip(oregs, kregs)):
                found.append((kname, oname))
    for kname, oname in found:
        m = (f"{top.name} ({os.path.basename(f)}) equals kit cell {kname} "
             f"in orientation {oname} (Activ, GatPoly, Metal1 XOR empty)")
        matches.append(m)
        sys.stdout.flush()
        print(f"kit_xor: FAIL {m}", file=sys.stderr)
        sys.stderr.flush()
    if not found:
        print(f"ok {top.name}: differs from all {nkit} kit cells in {len(ORIENTS)} orientations"
              f" ({compared} pairs of equal layer extent XORed)")

if matches:
    fail(f"{len(matches)} copy/copies of kit cells among {len(files)} cells")
print(f"kit_xor: {len(files)} cells vs {nkit} kit cells x {len(ORIENTS)} orientations, "
      f"no copies ({time.time() - t0:.2f} s)")

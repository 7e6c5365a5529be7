"""klayout -zz -r checks/make_kit_copy.py -rd out=build/faults/kitcopy/cells [-rd cells=build/cells] [-rd kit=KIT.gds]

Planted fault for checks/kit_xor.py, built at test time (never committed):
copies the generated cells (CELLS/*.gds) into OUT and adds two kit copies,
both from sg13g2_inv_1 of the kit GDS, flattened, renamed like Otadia cells:
  OUT/copied_x1.gds    top cell COPIED_X1, as drawn (R0)
  OUT/copied_r180.gds  top cell COPIED_R180, rotated by 180 degrees (its
                       boundary then lies at negative coordinates, so the
                       check must realign and try orientations to catch it)
kit_xor.py run on OUT must fail, naming both copies and sg13g2_inv_1.
"""
import glob
import os
import shutil
import sys

import pya


def fail(msg):
    print(f"make_kit_copy: {msg}", file=sys.stderr)
    sys.exit(1)


out = globals().get("out")
if not out:
    fail("give -rd out=DIR")
cells_dir = globals().get("cells", "build/cells")
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "sim"))
from kit_cells import kit_gds  # noqa: E402

try:
    kit = globals().get("kit") or kit_gds()
except RuntimeError as e:
    fail(f"no -rd kit=... given and {e}")
SRC = "sg13g2_inv_1"

os.makedirs(out, exist_ok=True)
for f in glob.glob(os.path.join(out, "*.gds")):   # no stale files from an earlier run
    os.remove(f)
srcs = sorted(glob.glob(os.path.join(cells_dir, "*.gds")))
if not srcs:
    fail(f"no cells in {cells_dir} (run make cells)")
for f in srcs:
    shutil.copy(f, out)

kly = pya.Layout()
kly.read(kit)
src = kly.cell(SRC)
if src is None:
    fail(f"{SRC} not in {kit}")

for name, fname, trans in [("COPIED_X1", "copied_x1.gds", pya.Trans.R0),
                           ("COPIED_R180", "copied_r180.gds", pya.Trans.R180)]:
    ly = pya.Layout()
    ly.dbu = kly.dbu
    top = ly.create_cell(name)
    top.copy_tree(src)
    top.flatten(-1, True)
    top.transform(pya.Trans(trans))
    ly.write(os.path.join(out, fname))
    print(f"make_kit_copy: {os.path.join(out, fname)}: {SRC} flattened, {name}, {pya.Trans(trans)}")
print(f"make_kit_copy: {len(srcs)} cells copied to {out}")

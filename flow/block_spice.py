#!/usr/bin/env python3
"""block_spice.py BLOCK.v CELLS_DIR OUT.cdl: the LVS reference of a block,
built from its structural Verilog and the cells' hand-written CDLs (never
from the layout). Supplies (VPHI, VPHIB, VSS, VDD) are ports of the block and
reach every instance by name; physical-only cells (TAP, FILL) have no devices
and do not appear."""
import os
import re
import sys

SUPPLIES = ["VPHI", "VPHIB", "VSS", "VDD"]


def fail(msg):
    print(f"block_spice: {msg}", file=sys.stderr)
    sys.exit(1)


vfile, cells_dir, out = sys.argv[1:4]
text = re.sub(r"//[^\n]*", "", open(vfile).read())
m = re.search(r"module\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)endmodule", text, re.S)
if not m:
    fail(f"{vfile}: no module")
top, ports, body = m.group(1), [p.strip() for p in m.group(2).split(",")], m.group(3)
cdl = {}
for d in sorted(os.listdir(cells_dir)):
    path = os.path.join(cells_dir, d, d + ".cdl")
    if os.path.exists(path):
        t = open(path).read()
        sm = re.search(r"^\.SUBCKT\s+(\S+)\s+([^\n]*)", t, re.M | re.I)
        cdl[sm.group(1)] = (sm.group(2).split(), t)
lines = [f"* {top}: LVS reference from {vfile} and the cells' CDLs (flow/block_spice.py)"]
used = []
insts = []
for im in re.finditer(r"^\s*(\w+)\s+(\w+)\s*\((.*?)\)\s*;", body, re.S | re.M):
    cell, name, conns = im.groups()
    if cell in ("input", "output", "wire", "inout"):
        continue
    if cell not in cdl:
        fail(f"{vfile}: instance {name} of unknown cell {cell} (no cells/*/*.cdl defines it)")
    pins = dict(re.findall(r"\.(\w+)\s*\(\s*(\w+)\s*\)", conns))
    order, _ = cdl[cell]
    nets = []
    for p in order:
        if p in SUPPLIES:
            nets.append(p)
        elif p in pins:
            nets.append(pins[p])
        else:
            fail(f"{vfile}: instance {name}: pin {p} of {cell} is not connected")
    insts.append(f"X{name} {' '.join(nets)} {cell}")
    if cell not in used:
        used.append(cell)
for cell in used:
    lines.append(cdl[cell][1].strip())
lines.append(f".SUBCKT {top} {' '.join(ports + SUPPLIES)}")
lines += insts
lines.append(f".ENDS {top}")
tmp = out + ".tmp"
open(tmp, "w").write("\n".join(lines) + "\n")
os.replace(tmp, out)
print(f"block_spice: {top}: {len(insts)} instances of {len(used)} cells -> {out}")

#!/usr/bin/env python3
"""damage_clocked_view.py IN_DIR OUT_DIR — the clocked-timing view
(views/clocked: otadia_<corner>_clocked.lib and .sdc) with every delay table
value of the clocked Liberty halved (the SDCs copied unchanged): the planted
fault of check-fault_clocked_delays_halved. Refuses to write an unchanged copy."""
import os
import re
import shutil
import sys


def halve(m):
    rows = re.findall(r'"([^"]*)"', m.group(3))
    vals = ", \\\n          ".join('"' + ", ".join(f"{float(x) / 2:.5f}" for x in r.split(",")) + '"' for r in rows)
    return m.group(1) + vals + m.group(4)


src, dst = sys.argv[1], sys.argv[2]
libs = sorted(f for f in os.listdir(src) if f.endswith("_clocked.lib"))
if not libs:
    sys.exit(f"damage_clocked_view: no *_clocked.lib in {src}")
os.makedirs(dst, exist_ok=True)
for f in sorted(os.listdir(src)):
    if f.endswith(".sdc"):
        shutil.copy(os.path.join(src, f), os.path.join(dst, f))
for f in libs:
    text = open(os.path.join(src, f)).read()
    out = re.sub(r'(cell_(rise|fall) \(\w+\) \{\s*index_1 \("[^"]*"\);\s*index_2 \("[^"]*"\);\s*values \()(.*?)(\);)',
                 halve, text, flags=re.S)
    if out == text:
        sys.exit(f"damage_clocked_view: no delay table to halve in {f}")
    open(os.path.join(dst, f), "w").write(out)

#!/usr/bin/env python3
"""damage_liberty.py IN.lib OUT.lib CELL: a copy of a Liberty file with every
cell_rise and cell_fall value of CELL halved (a planted fault that the
re-simulation check must catch).
damage_liberty.py IN.lib OUT.lib --internal-power-x2: every rise_power and
fall_power value of every cell doubled (block_power_view must catch it)."""
import re
import sys

src, dst, cell = sys.argv[1:4]
text = open(src).read()
if cell == "--internal-power-x2":
    out = re.sub(r"((?:rise_power|fall_power) \(\w+\) \{.*?values \()(.*?\))",
                 lambda t: t.group(1) + re.sub(r"-?[\d.]+", lambda x: f"{2 * float(x.group()):.7f}", t.group(2)),
                 text, flags=re.S)
    if out == text:
        sys.exit(f"damage_liberty: {src} has no internal_power tables")
    open(dst, "w").write(out)
    print(f"damage_liberty: every internal_power value doubled in {dst}")
    sys.exit(0)
m = re.search(r"\n  cell \(" + re.escape(cell) + r"\) \{.*?\n  \}", text, re.S)
if not m:
    sys.exit(f"damage_liberty: no cell {cell} in {src}")


def halve_tables(body):
    def halve(t):
        vals = re.sub(r"[\d.]+", lambda x: f"{float(x.group()) / 2:.5f}", t.group(2))
        return t.group(1) + vals
    return re.sub(r"((?:cell_rise|cell_fall) \(\w+\) \{.*?values \()(.*?\))", halve, body, flags=re.S)


out = text[:m.start()] + halve_tables(m.group()) + text[m.end():]
if out == text:
    sys.exit(f"damage_liberty: {cell} has no delay tables")
open(dst, "w").write(out)
print(f"damage_liberty: {cell} delays halved in {dst}")

#!/usr/bin/env python3
"""block_spice.py BLOCK.v CELLS_DIR OUT.cdl [--cdl LIB.cdl] [--supplies VPHI,VPHIB,VSS,VDD]

The LVS reference of a block, built from its structural Verilog (read by
flow/netlist.py: bus ports and bits, escaped names, assigns) and the cells'
hand-written CDLs (cells/*/*.cdl; or, with --cdl, a library CDL such as the
kit's sg13g2_stdcell.cdl), never from the layout. Supplies are ports of the
block and reach every instance by name; an instance with no connection
(TAP, FILL, the kit's fill cells: physical-only) does not appear. Nets joined
by an assign become one net, named after a block port when one is among them.
A cell pin the instance leaves out (an unused output such as the kit
flip-flop's Q_N) is a net of its own, as it is in the layout; each is printed.

--gated VPHI=VVPHI,VPHIB=VVPHIB: a power-gated domain. Every instance whose
cell is not a switch (a switch is a cell with a port named after one of the
virtual nets, e.g. HEADER_X*'s VVPHI) has its VPHI pin on the net VVPHI and
its VPHIB pin on VVPHIB; a switch's virtual-rail port joins that net by name.
The virtual nets are internal nets of the block (not ports).
"""
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from netlist import Netlist, NetlistError  # noqa: E402


def fail(msg):
    print(f"block_spice: {msg}", file=sys.stderr)
    sys.exit(1)


def read_cdl(text, cdl):
    """Every .SUBCKT of a CDL text into cdl {name: (ports, text)}."""
    for sm in re.finditer(r"^\.SUBCKT\s+(\S+)\s+([^\n]*)\n(.*?)^\.ENDS[^\n]*", text, re.M | re.I | re.S):
        cdl[sm.group(1)] = (sm.group(2).split(), sm.group(0))


def spice_name(n):
    return re.sub(r"\s", "_", n)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("verilog")
    ap.add_argument("cells_dir")
    ap.add_argument("out")
    ap.add_argument("--cdl", action="append", default=[])
    ap.add_argument("--supplies", default="VPHI,VPHIB,VSS,VDD")
    ap.add_argument("--gated", default="", help="TRUE=VIRTUAL,... : a power-gated domain (see the docstring)")
    a = ap.parse_args()
    supplies = a.supplies.split(",")
    gated = {}
    for pair in filter(None, a.gated.split(",")):
        t, _, v = pair.partition("=")
        if t not in supplies or not v or v in supplies:
            fail(f"--gated {pair}: give TRUE=VIRTUAL, TRUE one of the supplies {supplies}, VIRTUAL a new net")
        gated[t] = v
    try:
        nl = Netlist(a.verilog)
    except NetlistError as e:
        fail(str(e))
    cdl = {}
    if a.cdl:
        for p in a.cdl:
            read_cdl(open(p).read(), cdl)
    else:
        for d in sorted(os.listdir(a.cells_dir)):
            path = os.path.join(a.cells_dir, d, d + ".cdl")
            if os.path.exists(path):
                read_cdl(open(path).read(), cdl)
    ports = [p for p, _ in nl.ports if p not in supplies]
    # a net's name: a block port of its assign group when there is one
    name = {}
    for p in ports:
        name.setdefault(nl.find(p), p)

    def net_name(n):
        return spice_name(name.get(nl.find(n), nl.find(n)))
    lines = [f"* {nl.top}: LVS reference from {a.verilog} and the cells' CDLs (flow/block_spice.py)"]
    used, insts, opens = [], [], []
    for cell, inst, pins in nl.instances:
        if not pins:
            continue  # physical-only (TAP, FILL)
        if cell not in cdl:
            fail(f"{a.verilog}: instance {inst} of unknown cell {cell} (no CDL defines it)")
        order, _ = cdl[cell]
        switch = any(v in order for v in gated.values())
        nets = []
        for p in order:
            if p in supplies:
                nets.append(p if switch else gated.get(p, p))
            elif switch and p in gated.values():
                nets.append(p)
            elif p in pins:
                nets.append(net_name(pins[p]))
            else:  # left out of the instance (e.g. an unused Q_N): a net of its own, as in the layout
                nets.append(spice_name(f"{inst}.{p}.open"))
                opens.append(f"{inst}.{p}")
        insts.append(f"X{spice_name(inst)} {' '.join(nets)} {cell}")
        if cell not in used:
            used.append(cell)
    for p in ports:
        if name[nl.find(p)] != p:
            fail(f"{a.verilog}: ports {p} and {name[nl.find(p)]} are one net (an assign between ports)")
    for cell in used:
        lines.append(cdl[cell][1].strip())
    block_supplies = [s for s in supplies if s in {p for p, _ in nl.ports}] or supplies
    lines.append(f".SUBCKT {nl.top} {' '.join([spice_name(p) for p in ports] + block_supplies)}")
    lines += insts
    lines.append(f".ENDS {nl.top}")
    tmp = a.out + ".tmp"
    open(tmp, "w").write("\n".join(lines) + "\n")
    os.replace(tmp, a.out)
    nsw = sum(1 for c in used if any(v in cdl[c][0] for v in gated.values()))
    print(f"block_spice: {nl.top}: {len(insts)} instances of {len(used)} cells -> {a.out}"
          + (f" (gated: {', '.join(f'{t}->{v}' for t, v in gated.items())}; {nsw} switch cell type(s))" if gated else ""))
    if opens:
        print(f"block_spice: {len(opens)} cell pin(s) left open, each a net of its own: {', '.join(opens)}")


if __name__ == "__main__":
    main()

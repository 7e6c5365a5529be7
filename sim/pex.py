#!/usr/bin/env python3
"""Extract one cell with Magic (checks/pex.tcl) into a SPICE subcircuit ready
for the benches.

    sim/pex.py GDS CELL OUT.spice [--well VPHI] [--substrate VSS]

Cells are tapless (they sit between TAP cells in a row), so Magic finds the
NWell and the p-substrate of a lone cell as floating nodes (`w_...#`, `sub`).
In the row the TAP cell ties the NWell to the well supply (VPHI for Otadia,
VDD for the kit's cells) and the substrate to VSS; this script makes the same
connections by name, and fails if a cell has more than one NWell island.

Devices are called with pre_layout=0: the kit's model adds gate overlap and
fringe for schematic netlists when pre_layout=1 (the default); an extracted
netlist carries its own wiring capacitance, so the layout values are used.
"""
import argparse, os, re, subprocess, sys, tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
TCL = os.path.join(HERE, "..", "checks", "pex.tcl")


def fail(msg):
    print(f"pex: {msg}", file=sys.stderr)
    sys.exit(1)


def run_magic(gds, cell, raw, workdir):
    rc = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")
    env = dict(os.environ, OTADIA_GDS=os.path.abspath(gds), OTADIA_CELL=cell, OTADIA_OUT=raw)
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, os.path.abspath(TCL)],
                       cwd=workdir, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if p.returncode != 0 or not os.path.exists(raw):
        fail(f"magic failed on {gds} cell {cell}:\n{p.stdout[-2000:]}{p.stderr[-2000:]}")


def connect_bodies(text, cell, well, substrate):
    lines = text.splitlines()
    head = [l for l in lines if l.lower().startswith(".subckt")]
    if len(head) != 1 or head[0].split()[1] != cell:
        fail(f"expected one .subckt {cell} in Magic's output")
    ports = set(head[0].split()[2:])
    wells = set()
    for l in lines:
        f = l.split()
        if f and f[0].startswith("X") and len(f) > 5 and f[5] == "sg13_lv_pmos" and f[4] not in ports:
            wells.add(f[4])
    if len(wells) > 1:
        fail(f"{cell}: {len(wells)} NWell islands ({', '.join(sorted(wells))}); a cell must have one")
    rename = {w: well for w in wells}
    rename["sub"] = substrate
    out = []
    for l in lines:
        f = l.split()
        if not f or l.startswith("*") or f[0].lower() in (".subckt", ".ends"):
            out.append(l)
            continue
        if f[0].startswith("X"):
            f[1:5] = [rename.get(n, n) for n in f[1:5]]
            if f[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
                f.append("pre_layout=0")
        elif f[0].startswith("C"):
            f[1:3] = [rename.get(n, n) for n in f[1:3]]
            if f[1] == f[2]:
                continue  # both plates on one net after the body ties
            f = [t for t in f if t != "$" and t != "**FLOATING"]
        else:
            f = [rename.get(n, n) for n in f]
        out.append(" ".join(f))
    note = (f"* Extracted by Magic (checks/pex.tcl) and sim/pex.py: NWell -> {well}, "
            f"substrate -> {substrate} (the row's TAP cells), devices at pre_layout=0.")
    return note + "\n" + "\n".join(out) + "\n"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("gds"); ap.add_argument("cell"); ap.add_argument("out")
    ap.add_argument("--well", default="VPHI"); ap.add_argument("--substrate", default="VSS")
    a = ap.parse_args()
    if not os.path.exists(a.gds):
        fail(f"{a.gds}: no such GDS")
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with tempfile.TemporaryDirectory() as work:
        raw = os.path.join(work, a.cell + ".raw.spice")
        run_magic(a.gds, a.cell, raw, work)
        text = connect_bodies(open(raw).read(), a.cell, a.well, a.substrate)
    tmp = a.out + ".tmp"
    open(tmp, "w").write(text)
    os.replace(tmp, a.out)


if __name__ == "__main__":
    main()

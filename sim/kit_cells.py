"""The kit counterpart of each Otadia cell (its toml's `kit`, or the kit cells
of its `kit_netlist`), kit cell sizes read from the kit's LEF where it lies
(nothing copied), and a composite counterpart made ready for a bench.

    python3 sim/kit_cells.py synth [--sym DIR]
        every cell with a kit_netlist: yosys maps the cell's function onto the
        kit Liberty (abc); the kit cells it uses must be the kit_netlist's
        (the same cells, as many of each). Exit 1 where they differ.
"""
import hashlib
import os
import re
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import cells as _cells

# From each cell's declaration (cells/<name>/<name>.toml, `kit` or `kit_netlist`):
# {cell name: its kit_label ('sg13g2_nand2_1', 'sg13g2_xor2_1 + sg13g2_and2_1')}.
KIT_CELL = {c["name"]: c["kit_label"] for c in _cells.load() if c["kit_cells"]}
KIT_CELLS = {c["name"]: c["kit_cells"] for c in _cells.load() if c["kit_cells"]}


def kit_root(*parts):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    return os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", *parts)


def kit_sizes():
    """{macro: (width, height)} in um from sg13g2_stdcell.lef."""
    lef = kit_root("lef", "sg13g2_stdcell.lef")
    sizes = {}
    for m in re.finditer(r"MACRO\s+(\S+)(.*?)END\s+\1", open(lef).read(), re.S):
        size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(2))
        if size:
            sizes[m.group(1)] = (float(size.group(1)), float(size.group(2)))
    return sizes


def kit_area(kit_cells, sizes=None):
    """Area in um2 of a kit counterpart: the sum of its kit cells' LEF areas
    (one cell, or every instance of a kit_netlist: the cells side by side in a
    row, no wiring); None if a cell has no size."""
    sizes = sizes or kit_sizes()
    if not kit_cells or any(k not in sizes for k in kit_cells):
        return None
    return sum(sizes[k][0] * sizes[k][1] for k in kit_cells)


def kit_gds():
    """The kit's standard-cell GDS (read where it lies)."""
    return kit_root("gds", "sg13g2_stdcell.gds")


def kit_liberty():
    return kit_root("lib", "sg13g2_stdcell_typ_1p20V_25C.lib")


def composite_spice(cell, kit_pex):
    """The cell's kit_netlist as a bench subcircuit: the same .SUBCKT, each X
    card re-written in the port order of the kit cell's extracted netlist
    (kit_pex/<kit cell>.spice, by the kit CDL's port names), with the
    extracted netlists included. Written once per content under
    kit_pex/composite/ (the name carries a hash of the text, so a damaged
    declaration never overwrites the good one); returns (path, subckt)."""
    import twopascl as tp
    kn = cell["kit_netlist"]
    if not kn["checked"]:
        kn = _cells.read_kit_netlist(kn["path"], kn["inputs"], kn["outputs"])
    incs, body = [], []
    for no, inst, kc, conn in kn["instances"]:
        pex = os.path.abspath(os.path.join(kit_pex, kc + ".spice"))
        if not os.path.exists(pex):
            raise RuntimeError(f"{pex}: no extracted netlist of {kc} ({kn['path']}:{no}; run make kit-pex)")
        extra = [p for p in tp.subckt_ports(pex, kc) if p not in conn]
        if extra:
            raise RuntimeError(f"{pex}: {kc} port(s) {', '.join(extra)} not in the kit CDL's ports")
        if pex not in incs:
            incs.append(pex)
        body.append(tp.instance(inst[1:], pex, kc, conn))
    text = (f"* {cell['name']}'s kit counterpart from {kn['path']} (sim/kit_cells.py composite_spice):\n"
            f"* {cell['kit_label']}, extracted kit cells, ports in their extracted order\n"
            + "".join(f".include {p}\n" for p in incs)
            + f".subckt {kn['subckt']} {' '.join(kn['ports'])}\n" + "".join(body) + f".ends {kn['subckt']}\n")
    h = hashlib.sha256(text.encode()).hexdigest()[:12]
    out = os.path.join(kit_pex, "composite", f"{kn['subckt']}_{h}.spice")
    if not os.path.exists(out):
        tp.write_atomic(out, text)
    return out, kn["subckt"]


def synth_cells(cell, workdir):
    """The kit cells (one per instance, sorted) yosys + abc map the cell's
    function to, on the kit Liberty."""
    ins, outs = cell["inputs"], cell["outputs"]
    v = os.path.join(workdir, "f.v")
    with open(v, "w") as fh:
        fh.write(f"module f({', '.join(f'input {p}' for p in ins)}, {', '.join(f'output {o}' for o in outs)});\n")
        for o in outs:
            fh.write(f"  assign {o} = {_cells.verilog_expr(cell['functions'][o])};\n")
        fh.write("endmodule\n")
    net = os.path.join(workdir, "f_syn.v")
    lib = kit_liberty()
    p = subprocess.run(["yosys", "-q", "-p", f"read_verilog {v}; synth -top f -flatten; abc -liberty {lib}; "
                        f"opt_clean; write_verilog -noattr {net}"], capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError(f"yosys failed on {cell['name']}: {p.stderr[-2000:]}")
    got = re.findall(r"^\s*(sg13g2_\w+)\s+\S+\s*\(", open(net).read(), re.M)
    return sorted(got)


def cmd_synth(sym):
    good = True
    cs = [c for c in _cells.load(sym) if c["kit_netlist"]]
    for c in cs:
        with tempfile.TemporaryDirectory() as w:
            got = synth_cells(c, w)
        want = sorted(c["kit_cells"])
        ok = got == want
        print(f"{c['name']}: yosys/abc on the kit Liberty maps {', '.join(f'{o} = {f}' for o, f in c['functions'].items())} "
              f"to {_cells.kit_label(got)}; {c['kit_netlist']['path']} declares {c['kit_label']}: "
              f"{'same' if ok else 'DIFFERENT'}")
        good &= ok
    print(f"kit synth: {len(cs)} composite kit counterpart(s), {'all as synthesis maps them' if good else 'NOT as synthesis maps them'}")
    return 0 if good else 1


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser(description="kit counterparts")
    ap.add_argument("what", choices=["synth"])
    ap.add_argument("--sym", default=None)
    a = ap.parse_args()
    try:
        sys.exit(cmd_synth(a.sym))
    except (RuntimeError, _cells.CellError) as e:
        print(f"kit_cells: {e}", file=sys.stderr)
        sys.exit(2)

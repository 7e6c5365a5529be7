#!/usr/bin/env python3
"""What every bench, characterization, model and check needs to know about a
cell, declared once in the cell's own folder: `cells/<name>/<name>.toml`
beside its `.sym` (pins and their directions come from the `.sym`).

    function = { Y = "!(A&B)" }     # per output, Liberty syntax: ! & | ^ ( ) 0 1
    kit = "sg13g2_nand2_1"          # the kit cell of the same function
    kit_netlist = "ha_x1.kit.sp"    # or, where the kit has no cell of the
                                    # same function: the kit cells a
                                    # synthesis tool maps it to, as a SPICE
                                    # subcircuit in the cell's folder (see
                                    # read_kit_netlist); not with `kit`
    load_inv = true                 # truth-table bench: each output also drives
                                    # a further INV_X1 that must be right too
    resim_arc = "B->Y"              # the arc re-simulated by resim_<CELL>
                                    # (default: the first arc)
    input_stages = ["INV_X1", "INV_X2"]   # truth-table bench: the inverters
                                    # each input passes through (an even
                                    # number; default two INV_X1)
    kit_pins = { Y = "X" }          # our output -> the kit cell's port, where
                                    # the names differ and the kit cell has
                                    # more than one output (default: the same
                                    # name, else the kit's one output port)
    table2 = true                   # the two-XOR2 comparison of
                                    # reports/cell_energy.md (the second
                                    # reference document's Table 2). Default:
                                    # true for every cell whose one output is
                                    # the XOR2 of its two inputs

A sequential cell (an edge-triggered flip-flop) declares `ff` instead of a
`function` for the outputs it drives from its state:

    ff = { clock = "CLK", edge = "falling", next_state = "D", q = "Q" }
                                    # clock: the input whose edge captures;
                                    # edge: "falling" or "rising", the edge at
                                    # which the state takes next_state (a
                                    # function of the other inputs, the same
                                    # syntax as `function`); q: the output
                                    # equal to the state; qn (optional): the
                                    # output equal to its complement. Liberty:
                                    # ff (IQ, IQN) { clocked_on : "!CLK" for a
                                    # falling edge, "CLK" for a rising one }

A flip-flop is extracted, characterized (setup, hold, clock-to-Q under the
split-level clocks, sim/characterize.py), modelled in Verilog (an edge-
triggered model with $setup/$hold), checked against ngspice in a clocked
sequence (logic_check), and gets the shift-register check per corner
(dff_<corner>, sim/dff_test.py); no truth table, no combinational arc.

A cell without `function` or `ff` is a physical cell (TAP, FILL*). Every cell with a
function is extracted (pex), characterized, modelled in Verilog, checked
vector by vector (logic_check), and, when it has inputs, gets a truth-table
check per corner (tt_<dir>_<corner>) and a re-simulated arc (resim_<CELL>).

    python3 sim/cells.py list --pex | --logic | --timed | --kit | --ff [--sym DIR]    (for the Makefile)
    python3 sim/cells.py ff-pins DIR     (a flip-flop's "clock next_state q" pins, for the Makefile)

Function strings must parenthesize mixed operators (A&B|C is refused): the
precedence of Liberty, Verilog and Python differ; with parentheses the three
read the same.
"""
import os
import re
import sys
import tomllib

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KEYS = {"function", "ff", "kit", "kit_netlist", "load_inv", "resim_arc", "input_stages", "kit_pins", "table2"}
FF_KEYS = {"clock", "edge", "next_state", "q", "qn"}
FF_EDGES = ("falling", "rising")
DEFAULT_INPUT_STAGES = ["INV_X1", "INV_X1"]


class CellError(RuntimeError):
    pass


# The four supplies the row carries on its edges; a power/ground pin of any
# other name (a switch's virtual rail VVPHI/VVPHIB) is a pin on the cell's
# own metal, its own node in a bench.
ROW_RAILS = ("VPHI", "VPHIB", "VSS", "VDD")


def off_rail_pins(c):
    """A cell's pins that are neither a signal nor one of the four rails:
    power/ground pins off the rails (the switches' virtual rails)."""
    return [p for p, k in c["pins"] if k in ("power", "ground") and p not in ROW_RAILS]


def read_sym(path):
    """Cell name and pins (name, direction) from a symbolic source."""
    name, pins = None, []
    for line in open(path):
        f = line.split("#")[0].split()
        if not f:
            continue
        if f[0] == "cell":
            name = f[1]
        elif f[0] == "pin" and len(f) == 3:
            pins.append((f[1], f[2]))
    if not name:
        raise CellError(f"{path}: no cell statement")
    return name, pins


TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!&|^()]))")


def tokens(function):
    out, i = [], 0
    while i < len(function):
        if function[i:].strip() == "":
            break
        m = TOKEN.match(function, i)
        if not m:
            raise CellError(f"function {function!r}: cannot read {function[i:]!r}")
        out.append(("name", m.group(1)) if m.group(1) else ("const", m.group(2)) if m.group(2) else ("op", m.group(3)))
        i = m.end()
    return out


def check_function(function, inputs, where):
    """Only the cell's inputs, and no two different binary operators in one
    parenthesis level."""
    depth_ops = [set()]
    for kind, t in tokens(function):
        if kind == "name" and t not in inputs:
            raise CellError(f"{where}: function {function!r} names {t!r}, not an input ({', '.join(inputs)})")
        if kind == "op":
            if t == "(":
                depth_ops.append(set())
            elif t == ")":
                depth_ops.pop()
                if not depth_ops:
                    raise CellError(f"{where}: function {function!r}: unbalanced parentheses")
            elif t in "&|^":
                depth_ops[-1].add(t)
                if len(depth_ops[-1]) > 1:
                    raise CellError(f"{where}: function {function!r} mixes operators without parentheses")
    if len(depth_ops) != 1:
        raise CellError(f"{where}: function {function!r}: unbalanced parentheses")
    evaluate(function, {p: False for p in inputs})


def translate(function, const, name=lambda n: n):
    """The function with ! -> ~ (same precedence tier in Python and Verilog)."""
    s = []
    for kind, t in tokens(function):
        s.append(const[t] if kind == "const" else name(t) if kind == "name" else "~" if t == "!"
                 else f" {t} " if t in "&|^" else t)
    return "".join(s)


def evaluate(function, values):
    """Boolean value of a Liberty function string for {input: bool}."""
    expr = translate(function, {"0": "0", "1": "1"}, lambda n: f"v[{n!r}]")
    return bool(eval(f"({expr}) & 1", {"__builtins__": {}}, {"v": {k: int(b) for k, b in values.items()}}))


def verilog_expr(function):
    return translate(function, {"0": "1'b0", "1": "1'b1"})


def is_xor2(funcs, inputs):
    """One output whose function is the XOR of the cell's two inputs."""
    if len(funcs) != 1 or len(inputs) != 2:
        return False
    (fn,) = funcs.values()
    a, b = inputs
    return all(evaluate(fn, {a: x, b: y}) == (x != y) for x in (False, True) for y in (False, True))


def kit_cdl():
    """The kit's standard-cell CDL (read where it lies)."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise CellError("PDK_ROOT is not set (the kit's cells are read from its CDL)")
    return os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "cdl", "sg13g2_stdcell.cdl")


_KIT_PORTS = {}


def kit_ports():
    """{kit cell: [ports in the kit CDL's order]}."""
    path = kit_cdl()
    if path not in _KIT_PORTS:
        ports = {}
        for line in open(path):
            f = line.split()
            if len(f) > 1 and f[0].upper() == ".SUBCKT":
                ports[f[1]] = f[2:]
        _KIT_PORTS[path] = ports
    return _KIT_PORTS[path]


KIT_SUPPLY_PORTS = ("VDD", "VSS")


def read_kit_netlist(path, inputs, outputs):
    """A composite kit counterpart (`kit_netlist`): one .SUBCKT whose ports are
    the cell's inputs and outputs (its own names) and the kit's VDD VSS, in any
    order, holding only X cards of kit cells, each written in the port order of
    the kit CDL (`.SUBCKT sg13g2_xor2_1 X A B VDD VSS`); `*` comments, `+`
    continuations. Returns {path, subckt, ports, instances: [(line, name, kit
    cell, {kit port: net})], cells: [kit cell per instance]}; anything else is
    an error naming the file and line. Without PDK_ROOT (the Makefile reads the
    declarations before checks/ensure_tools.sh has named what is missing) the
    kit cells are not looked up: `checked` is False, and every user of the
    kit cells (sim/kit_cells.py) reads the file again with the kit."""
    kp = kit_ports() if os.environ.get("PDK_ROOT") else None
    lines, subckt, ends, inst = [], None, False, []
    for no, raw in enumerate(open(path), start=1):
        text = raw.split("$")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+"):
            if not lines:
                raise CellError(f"{path}:{no}: a continuation line with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text.lstrip()[1:])
            continue
        lines.append((no, text))
    for no, text in lines:
        f = text.split()
        where = f"{path}:{no}"
        if f[0].upper() == ".SUBCKT":
            if subckt:
                raise CellError(f"{where}: a second .SUBCKT (one subcircuit per kit_netlist)")
            if len(f) < 2:
                raise CellError(f"{where}: .SUBCKT without a name")
            want = set(inputs) | set(outputs) | set(KIT_SUPPLY_PORTS)
            if len(set(f[2:])) != len(f[2:]) or set(f[2:]) != want:
                raise CellError(f"{where}: .SUBCKT {f[1]} ports {' '.join(f[2:])}: they must be the cell's inputs "
                                f"and outputs and {' '.join(KIT_SUPPLY_PORTS)}, each once "
                                f"({' '.join(inputs + outputs + list(KIT_SUPPLY_PORTS))})")
            subckt, ports = f[1], f[2:]
        elif f[0].upper() == ".ENDS":
            if not subckt or ends:
                raise CellError(f"{where}: .ENDS without its .SUBCKT")
            ends = True
        elif f[0][0] in "Xx":
            if not subckt or ends:
                raise CellError(f"{where}: {f[0]} outside the .SUBCKT")
            nodes = [t for t in f[1:] if "=" not in t]
            if len(nodes) != len(f) - 1:
                raise CellError(f"{where}: {f[0]}: parameters are not allowed on a kit cell's card")
            if len(nodes) < 2:
                raise CellError(f"{where}: {f[0]}: no kit cell named")
            kc, nets = nodes[-1], nodes[:-1]
            if kp is None:
                inst.append((no, f[0], kc, dict(enumerate(nets))))
                continue
            if kc not in kp:
                raise CellError(f"{where}: {f[0]} names {kc!r}, not a cell of the kit (no .SUBCKT {kc} in {kit_cdl()})")
            if len(nets) != len(kp[kc]):
                raise CellError(f"{where}: {f[0]}: {kc} has {len(kp[kc])} ports ({' '.join(kp[kc])}, the kit CDL's "
                                f"order), the card connects {len(nets)}")
            if any(i[1] == f[0] for i in inst):
                raise CellError(f"{where}: instance {f[0]} twice")
            inst.append((no, f[0], kc, dict(zip(kp[kc], nets))))
        else:
            raise CellError(f"{where}: {f[0]!r}: a kit_netlist holds one .SUBCKT of X cards of kit cells only")
    if not subckt or not ends:
        raise CellError(f"{path}: no complete .SUBCKT ... .ENDS")
    if not inst:
        raise CellError(f"{path}: .SUBCKT {subckt} instantiates no kit cell")
    return dict(path=path, subckt=subckt, ports=ports, instances=inst, cells=[i[2] for i in inst],
                checked=kp is not None, inputs=list(inputs), outputs=list(outputs))


def kit_label(kit_cells):
    """'sg13g2_xor2_1 + sg13g2_and2_1', with a count where a cell repeats
    ('2x sg13g2_xor2_1 + ...')."""
    n = {}
    for k in kit_cells:
        n[k] = n.get(k, 0) + 1
    return " + ".join((f"{c}x {k}" if c > 1 else k) for k, c in n.items())


def load(sym_dir=None):
    """Every cell folder: [{dir, name, pins, inputs, outputs, functions, kit,
    kit_netlist, kit_cells, kit_label, load_inv, resim_arc, ...}]. kit: the one
    kit cell of the same function, or None; kit_netlist: a composite
    (read_kit_netlist) or None; kit_cells: the kit cells of either (one per
    instance); kit_label: their names for a report ('a + b'), or None."""
    sym_dir = sym_dir or os.path.join(REPO, "cells")
    cells = []
    for d in sorted(os.listdir(sym_dir)):
        sym = os.path.join(sym_dir, d, d + ".sym")
        if not os.path.isfile(sym):
            continue
        name, pins = read_sym(sym)
        decl_path = os.path.join(sym_dir, d, d + ".toml")
        if not os.path.isfile(decl_path):
            raise CellError(f"{decl_path}: missing (every cell declares its function and kit counterpart there)")
        with open(decl_path, "rb") as f:
            try:
                decl = tomllib.load(f)
            except tomllib.TOMLDecodeError as e:
                raise CellError(f"{decl_path}: {e}")
        unknown = set(decl) - KEYS
        if unknown:
            raise CellError(f"{decl_path}: unknown key(s) {', '.join(sorted(unknown))} (known: {', '.join(sorted(KEYS))})")
        ins = [p for p, k in pins if k == "input"]
        outs = [p for p, k in pins if k == "output"]
        funcs = decl.get("function", {})
        ff = check_ff(decl.get("ff"), ins, outs, decl_path)
        ff_outs = [ff[k] for k in ("q", "qn") if ff and ff.get(k)]
        if set(funcs) & set(ff_outs):
            raise CellError(f"{decl_path}: {', '.join(sorted(set(funcs) & set(ff_outs)))} declared by both function and ff")
        if sorted(list(funcs) + ff_outs) != sorted(outs):
            raise CellError(f"{decl_path}: function and ff declare {sorted(list(funcs) + ff_outs)}, "
                            f"the .sym's outputs are {sorted(outs)}")
        for y, fn in funcs.items():
            check_function(fn, ins, f"{decl_path} {y}")
        arc = decl.get("resim_arc")
        if arc is not None:
            a, _, y = arc.partition("->")
            if a not in ins or y not in outs:
                raise CellError(f"{decl_path}: resim_arc {arc!r} is not INPUT->OUTPUT of this cell")
        stages = decl.get("input_stages", DEFAULT_INPUT_STAGES)
        if (not isinstance(stages, list) or not stages or len(stages) % 2
                or not all(isinstance(x, str) for x in stages)):
            raise CellError(f"{decl_path}: input_stages must be a non-empty list of an even number of cell names")
        kit_pins = decl.get("kit_pins", {})
        if not isinstance(kit_pins, dict) or not set(kit_pins) <= set(outs) or \
                not all(isinstance(v, str) for v in kit_pins.values()):
            raise CellError(f"{decl_path}: kit_pins must map outputs of this cell ({', '.join(outs)}) to kit port names")
        kit, kit_net = decl.get("kit"), None
        if kit is not None and not isinstance(kit, str):
            raise CellError(f"{decl_path}: kit must be the name of one kit cell (a composite: kit_netlist)")
        if "kit_netlist" in decl:
            if kit is not None:
                raise CellError(f"{decl_path}: kit and kit_netlist both given (one kit counterpart)")
            kn = decl["kit_netlist"]
            if not isinstance(kn, str) or "/" in kn or not os.path.isfile(os.path.join(sym_dir, d, kn)):
                raise CellError(f"{decl_path}: kit_netlist {kn!r} is not a file in {os.path.join(sym_dir, d)}")
            if kit_pins:
                raise CellError(f"{decl_path}: kit_pins with kit_netlist (the subcircuit takes the cell's own pin names)")
            kit_net = read_kit_netlist(os.path.join(sym_dir, d, kn), ins, outs)
        kit_cells = kit_net["cells"] if kit_net else [kit] if kit else []
        table2 = decl.get("table2", is_xor2(funcs, ins))
        if not isinstance(table2, bool):
            raise CellError(f"{decl_path}: table2 must be true or false")
        cells.append(dict(dir=d, name=name, pins=pins, inputs=ins, outputs=outs, input_stages=stages,
                          functions={y: funcs[y] for y in outs if y in funcs}, kit=kit,
                          kit_netlist=kit_net, kit_cells=kit_cells, kit_label=kit_label(kit_cells) or None,
                          load_inv=bool(decl.get("load_inv", False)), resim_arc=arc,
                          kit_pins=kit_pins, table2=table2, ff=ff))
    return cells


def check_ff(ff, ins, outs, where):
    """The `ff` declaration checked against the .sym's pins, or None."""
    if ff is None:
        return None
    if not isinstance(ff, dict) or not all(isinstance(v, str) for v in ff.values()):
        raise CellError(f"{where}: ff must be a table of strings ({', '.join(sorted(FF_KEYS))})")
    unknown = set(ff) - FF_KEYS
    if unknown:
        raise CellError(f"{where}: ff: unknown key(s) {', '.join(sorted(unknown))} (known: {', '.join(sorted(FF_KEYS))})")
    for k in ("clock", "edge", "next_state", "q"):
        if k not in ff:
            raise CellError(f"{where}: ff needs {k}")
    if ff["clock"] not in ins:
        raise CellError(f"{where}: ff clock {ff['clock']!r} is not an input ({', '.join(ins)})")
    if ff["edge"] not in FF_EDGES:
        raise CellError(f"{where}: ff edge {ff['edge']!r} is not one of {', '.join(FF_EDGES)}")
    data = [p for p in ins if p != ff["clock"]]
    check_function(ff["next_state"], data, f"{where} ff next_state")
    for k in ("q", "qn"):
        if k in ff and ff[k] not in outs:
            raise CellError(f"{where}: ff {k} {ff[k]!r} is not an output ({', '.join(outs)})")
    if ff.get("qn") == ff["q"]:
        raise CellError(f"{where}: ff q and qn name the same output")
    return dict(ff, clocked_on=("!" if ff["edge"] == "falling" else "") + ff["clock"])


def main():
    import argparse
    ap = argparse.ArgumentParser(description="lists of cells for the Makefile")
    ap.add_argument("what", choices=["list", "ff-pins"])
    ap.add_argument("dir", nargs="?")
    g = ap.add_mutually_exclusive_group(required=False)
    g.add_argument("--pex", action="store_true", help="folders of the cells with a function (extracted)")
    g.add_argument("--logic", action="store_true", help="folders of the cells with a function and inputs")
    g.add_argument("--timed", action="store_true", help="names of the cells with a function and inputs")
    g.add_argument("--ff", action="store_true", help="folders of the sequential cells (ff)")
    g.add_argument("--kit", action="store_true",
                   help="the kit cells named by the cells with a function and inputs, `kit` or every cell of a "
                        "`kit_netlist` (the energy report)")
    ap.add_argument("--sym", default=None, help="cell folders (default cells/)")
    a = ap.parse_args()
    if a.what == "ff-pins":
        try:
            c = next((c for c in load(a.sym) if c["dir"] == a.dir and c["ff"]), None)
        except CellError as e:
            print(f"cells: {e}", file=sys.stderr)
            sys.exit(2)
        if c is None:
            print(f"cells: {a.dir}: not a flip-flop folder", file=sys.stderr)
            sys.exit(2)
        print(c["ff"]["clock"], c["ff"]["next_state"], c["ff"]["q"])
        return
    if not (a.pex or a.logic or a.timed or a.kit or a.ff):
        ap.error("list needs one of --pex --logic --timed --kit --ff")
    try:
        cells = [c for c in load(a.sym) if c["functions"] or c["ff"]]
    except CellError as e:
        print(f"cells: {e}", file=sys.stderr)
        sys.exit(2)
    if a.ff:
        cells = [c for c in cells if c["ff"]]
    if a.logic or a.kit:  # combinational: the truth tables and the kit comparison
        cells = [c for c in cells if c["functions"] and c["inputs"]]
    if a.timed:  # a re-simulated arc: combinational, or clock-to-Q
        cells = [c for c in cells if c["inputs"]]
    if a.kit:
        print(" ".join(sorted({k for c in cells for k in c["kit_cells"]})))
        return
    print(" ".join(c["name"] if a.timed else c["dir"] for c in cells))


if __name__ == "__main__":
    main()

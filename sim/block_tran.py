#!/usr/bin/env python3
"""A routed block after extraction, at transistor level, in ngspice.

    sim/block_tran.py run --netlist ROUTED.v --spef ROUTED.spef --models M.v[,M2.v]
        --pex DIR [--gds DIR_OR_FILE --well VPHI] --style 2pascl|cmos
        --corner mos_tt --temp 27 [--freq 50e6] [--vectors all|N] [--load 10e-15]
        [--move INST.PIN=NET] [--json OUT.json] --work DIR
        [--clock PIN:falling|rising] [--cycles K] [--hold PIN=0|1,...]
        [--gated VPHI=VVPHI,VPHIB=VVPHIB] [--rshunt 1e12] [--vectors FILE]
    sim/block_tran.py report --json A.json --json B.json --out reports/block_energy.md

The deck is built from
  - the routed Verilog netlist (flow/netlist.py reads it: vectors, escaped
    names, assigns); physical-only instances (no connection, no devices: TAP,
    FILL, the kit's fill cells) are left out;
  - each logic cell's Magic-extracted subcircuit (sim/pex.py): DIR/CELL.spice
    when it is there, otherwise extracted now from --gds (a folder of
    lower-case CELL.gds, or one library GDS) into WORK/pex, NWell tied to
    --well and the substrate to VSS as the row's TAP cells (or, for the kit's
    cells, their own taps) do;
  - the routed wire parasitics of every signal net from the SPEF, as written:
    the full distributed RC network of each net (every *RES as a resistor,
    every *CAP to ground as a capacitor, every coupling *CAP once, between
    the two nets' nodes), each cell pin on its own SPEF node (inst:PIN). A
    net the SPEF does not list is an ideal node (counted and printed). The
    supplies are ideal sources at the block's supply pins.

Stimulus (sim/twopascl.py's clocks and criterion): f is the transition
frequency, the clock runs at 2f, Tc = 1/(2f). 2pascl: VPHI = 0.9 + 0.3
sin(2 pi 2f t), VPHIB = 0.3 - 0.3 sin(2 pi 2f t), VSS 0, VDD 1.2 V DC.
cmos: VDD 1.2 V DC, VSS 0 (the same input waveforms and read times). One
input vector per clock period: the block's input pins are ideal 0/1.2 V
sources whose edges (100 ps) start at (k + 3/4) Tc; vector j is read at the
evaluation peak (S + j + 1/4) Tc after S = 4 settling clocks (the last vector
is held while settling, so the first read follows a change). Every output
pin carries --load to ground. Expected outputs come from Icarus on the same
routed netlist with the cells' Verilog models (--models), never typed here.

A sequential, power-gated block (the multiplier, flow/mult.mk):
  --gated TRUE=VIRTUAL,...: as flow/block_spice.py --gated, every cell but
    the switches (a cell with a port named after a virtual rail) has its
    TRUE supply pins on the node VIRTUAL, which only the switches' extracted
    devices join to the true supply;
  --hold PIN=0|1: inputs held (a switch's control), out of the vectors;
  --clock PIN:EDGE: the flip-flops' clock, sim/dff_test.py's clk_source (its
    active EDGE at every evaluation peak); the outputs are read one clock
    after the capture at the last peak of each vector, and Icarus pulses the
    clock once per vector (the inactive edge, then the active one);
  --cycles K: each vector is held for K clocks (a multicycle capture): vector
    j's edges at (S + j K - 1/4) Tc, read at (S + (j + 1) K - 1 + 1/4) Tc, one
    clock later with --clock; its energy is over its K clocks. K = 1 without
    --clock is the combinational bench above;
  --rshunt R: R from every node to ground (ngspice's rshunt option), for an
    operating point that does not converge without it (latch loops).
The clock's and the held pins' energy are listed apart, as the inputs'.

Logic criterion (never relaxed): a 1 is >= 1.0 V and a 0 <= 0.5 V at the
read time, for every output bit of every vector.

Energy per vector period: the energy every supply delivers (-v*i integrated
inside ngspice, twopascl.energy_meters), summed over all supplies, over the
N vector periods from the first checked vector's input edge, / N. The input
sources' energy is listed on its own, outside the sum.

Exit 0: right logic; 1: wrong logic (the verdict); 2: the run or an input
is broken (a refused ngspice run, a netlist that cannot be read).
"""
import argparse
import json
import os
import random
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "flow"))
import twopascl as tp  # noqa: E402
from dff_test import clk_source  # noqa: E402
from netlist import Netlist, Spef, NetlistError  # noqa: E402

SETTLE_CLOCKS = 4
EDGE = 100e-12
STYLES = {
    "2pascl": {"supplies": {"VPHI": "vphi", "VPHIB": "vphib", "VSS": "vss", "VDD": "vdd"},
               "sources": {"VPHI": "vphi", "VPHIB": "vphib", "VVSS": "vss", "VVDD": "vdd"}},
    "cmos": {"supplies": {"VSS": "vss", "VDD": "vdd"},
             "sources": {"VVSS": "vss", "VVDD": "vdd"}},
}
MAX_EXHAUSTIVE_BITS = 10
MISSES_LISTED = 3  # per run in the report


class BenchError(RuntimeError):
    pass


def say(msg):
    print(msg, flush=True)


# ---- nodes -------------------------------------------------------------------

class Nodes:
    """SPICE node names for netlist/SPEF names: lower case, [a-z0-9_], unique."""

    def __init__(self, reserved):
        self.map, self.used = {}, set(reserved)

    def __call__(self, name):
        if name not in self.map:
            base = "n_" + re.sub(r"[^a-z0-9_]", "_", name.lower())
            n, k = base, 1
            while n in self.used:
                k += 1
                n = f"{base}_{k}"
            self.used.add(n)
            self.map[name] = n
        return self.map[name]


# ---- the cells' extracted subcircuits ----------------------------------------------

def subckt_ports(path, cell):
    for line in open(path):
        f = line.split()
        if len(f) > 1 and f[0].lower() == ".subckt" and f[1] == cell:
            return f[2:]
    raise BenchError(f"{path}: no .subckt {cell}")


def extracted(cell, a, work):
    p = os.path.join(a.pex, cell + ".spice")
    if os.path.exists(p):
        return p
    q = os.path.join(work, "pex", cell + ".spice")
    if os.path.exists(q):
        return q
    if not a.gds:
        raise BenchError(f"no extracted netlist for {cell} in {a.pex} (and no --gds to extract it from)")
    gds = os.path.join(a.gds, cell.lower() + ".gds") if os.path.isdir(a.gds) else a.gds
    say(f"block_tran: extracting {cell} from {gds} (sim/pex.py, well {a.well})")
    r = subprocess.run([sys.executable, os.path.join(HERE, "pex.py"), gds, cell, q, "--well", a.well],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise BenchError(f"sim/pex.py failed on {cell}: {r.stderr.strip()[-500:]}")
    return q


# ---- expected outputs: Icarus on the routed netlist -----------------------------------

def vlog_id(n):
    return n if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", n) else "\\" + n + " "


def vectors_for(nl, ins, spec, seed=13):
    """The input vectors over the bits ins (the block's inputs but the clock
    and the held pins): 'all' (exhaustive), a count (random, fixed seed), or
    a file of one vector a line, 'PORT=VALUE ...' for every input port or bus
    (a bus value an unsigned integer, its first bit the most significant;
    '#' starts a comment)."""
    n = len(ins)
    if spec == "all":
        if n > MAX_EXHAUSTIVE_BITS:
            raise BenchError(f"{n} input bits: 'all' vectors are too many (give a count)")
        return [[(v >> (n - 1 - i)) & 1 for i in range(n)] for v in range(1 << n)]
    if re.fullmatch(r"\d+", spec):
        rng = random.Random(seed)
        return [[rng.randint(0, 1) for _ in range(n)] for _ in range(int(spec))]
    groups = {name: bits or [name] for name, bits in port_groups(nl, "input")}
    out = []
    for k, line in enumerate(open(spec), start=1):
        f = line.split("#")[0].split()
        if not f:
            continue
        bit = {}
        for item in f:
            name, _, val = item.partition("=")
            if name not in groups or not re.fullmatch(r"\d+", val) or int(val) >= 1 << len(groups[name]):
                raise BenchError(f"{spec}:{k}: {item!r} is not PORT=VALUE of an input port")
            for i, b in enumerate(groups[name]):
                bit[b] = (int(val) >> (len(groups[name]) - 1 - i)) & 1
        missing = [b for b in ins if b not in bit]
        if missing:
            raise BenchError(f"{spec}:{k}: no value for {', '.join(missing)}")
        out.append([bit[b] for b in ins])
    if not out:
        raise BenchError(f"{spec}: no vectors")
    return out


def port_groups(nl, kind):
    """[(name, bits or None)] of the block's ports of one direction, in order."""
    out, seen = [], set()
    bit_of = {b: name for name, bits in nl.buses.items() for b in bits}
    for p, k in nl.ports:
        if k != kind:
            continue
        g = bit_of.get(p)
        if g is None:
            out.append((p, None))
        elif g not in seen:
            seen.add(g)
            out.append((g, nl.buses[g]))
    return out


def icarus_expected(nl, models, ins, vectors, work, hold=None, clock=None):
    """The outputs for each vector from Icarus on the netlist. hold: {pin:
    0/1} set once; clock (pin, 'falling'|'rising'): a sequential block, each
    vector followed by one clock pulse (the inactive edge, then the active
    one) and the outputs read after it."""
    outs = nl.outputs()
    lines = ["`timescale 1ns/1ps", "module block_tran_tb;"]
    conns = []
    for kind, decl in (("input", "reg"), ("output", "wire")):
        for name, bits in port_groups(nl, kind):
            if bits is None:
                lines.append(f"  {decl} {vlog_id(name)};")
            else:
                hi = int(re.search(r"\[(\d+)\]$", bits[0]).group(1))
                lo = int(re.search(r"\[(\d+)\]$", bits[-1]).group(1))
                lines.append(f"  {decl} [{hi}:{lo}] {vlog_id(name)};")
            conns.append(f".{vlog_id(name)}({vlog_id(name)})")
    lines.append(f"  {vlog_id(nl.top)} dut ({', '.join(conns)});")
    lines.append("  initial begin")

    def ref(bit):
        m = re.fullmatch(r"(.*)\[(\d+)\]", bit)
        if m and m.group(1) in nl.buses:
            return f"{vlog_id(m.group(1))}[{m.group(2)}]"
        return vlog_id(bit)
    for bit, v in (hold or {}).items():
        lines.append(f"    {ref(bit)} = 1'b{v};")
    if clock:
        pre, post = (1, 0) if clock[1] == "falling" else (0, 1)
        lines.append(f"    {ref(clock[0])} = 1'b{post};")
    for j, vec in enumerate(vectors):
        for bit, v in zip(ins, vec):
            lines.append(f"    {ref(bit)} = 1'b{v};")
        if clock:
            lines += [f"    #20 {ref(clock[0])} = 1'b{pre};", f"    #20 {ref(clock[0])} = 1'b{post};", "    #20;"]
        else:
            lines.append("    #50;")
        lines.append(f'    $display("V {j} %b", {{{", ".join(ref(o) for o in outs)}}});')
    lines += ["    $finish;", "  end", "endmodule"]
    tb = os.path.join(work, "expected_tb.v")
    open(tb, "w").write("\n".join(lines) + "\n")
    vvp = os.path.join(work, "expected.vvp")
    r = subprocess.run(["iverilog", "-gspecify", "-o", vvp, tb, nl.path] + models, capture_output=True, text=True)
    if r.returncode != 0:
        raise BenchError(f"iverilog failed: {r.stderr.strip()[-1500:]}")
    r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True)
    got = {}
    for line in r.stdout.splitlines():
        f = line.split()
        if len(f) == 3 and f[0] == "V":
            got[int(f[1])] = f[2]
    if r.returncode != 0 or len(got) != len(vectors):
        raise BenchError(f"vvp gave {len(got)} of {len(vectors)} results: {r.stdout[-500:]}{r.stderr[-500:]}")
    exp = []
    for j in range(len(vectors)):
        s = got[j]
        if len(s) != len(outs) or set(s) - set("01"):
            raise BenchError(f"Icarus: vector {j} gives {s!r} (every output must be 0 or 1)")
        exp.append([int(c) for c in s])
    return exp


# ---- the deck ---------------------------------------------------------------------

def build_deck(a, nl, spef, ins, vectors, work):
    style = STYLES[a.style]
    supplies = style["supplies"]
    gated = {t: v.lower() for t, v in a.gated.items()}  # true rail -> the virtual rail's node
    node = Nodes(set(supplies.values()) | set(gated.values()) | {"0"})
    k_clk = a.cycles
    tc = 0.5 / a.freq
    cards, includes = [], {}
    pins_of_net = {}
    skipped = {}
    pin_term = {}   # (inst, pin) -> spice node
    insts = []
    for master, inst, pins in nl.instances:
        if not pins:
            p = os.path.join(a.pex, master + ".spice")
            if not os.path.exists(p):
                skipped[master] = skipped.get(master, 0) + 1
                continue
        path = extracted(master, a, work)
        includes[master] = path
        insts.append((master, inst, pins, path))
        for pin, net in pins.items():
            pins_of_net.setdefault(nl.find(net), []).append((inst, pin))
    # the SPEF networks
    signal_ports = [p for p, k in nl.ports if p not in supplies]
    spef_net = {}
    for net in pins_of_net.keys() | {nl.find(p) for p in signal_ports}:
        for cand in (net,) + tuple(n for n in nl.parent if nl.find(n) == net):
            if cand in spef.nets:
                spef_net[net] = cand
                break
    seen_cc = set()
    n_r = n_c = n_cc = 0
    wire_c = 0.0
    for net, sname in sorted(spef_net.items()):
        d = spef.nets[sname]
        conn_nodes = {n for _, n in d["conn"]}
        # one connected network per net
        parent = {}

        def find(x):
            while parent.get(x, x) != x:
                x = parent[x]
            return x
        for n1, n2, r in d["res"]:
            parent[find(n1)] = find(n2)
            cards.append(f"R{n_r} {node(n1)} {node(n2)} {max(r, 1e-3):.6g}")
            n_r += 1
        roots = {find(n) for n in conn_nodes}
        if len(roots) > 1:
            raise BenchError(f"SPEF net {sname}: its resistors do not join its {len(conn_nodes)} connections")
        for inst, pin in pins_of_net.get(net, []):
            if f"{inst}:{pin}" not in conn_nodes:
                raise BenchError(f"SPEF net {sname} does not list the pin {inst}:{pin} of the netlist")
            pin_term[(inst, pin)] = node(f"{inst}:{pin}")
        for n1, n2, c in d["cap"]:
            if c <= 0:
                continue
            if n2 is None:
                wire_c += c
                cards.append(f"C{n_c} {node(n1)} 0 {c:.6g}")
                n_c += 1
            else:
                key = frozenset((n1, n2))
                if key in seen_cc:
                    continue
                seen_cc.add(key)
                wire_c += c
                cards.append(f"C{n_c} {node(n1)} {node(n2)} {c:.6g}")
                n_c += 1
                n_cc += 1
    ideal = sorted(n for n in pins_of_net if n not in spef_net and len(pins_of_net[n]) > 1)
    port_node = {}
    for p in signal_ports:
        net = nl.find(p)
        sname = spef_net.get(net)
        if sname is not None and p in {n for _, n in spef.nets[sname]["conn"]}:
            port_node[p] = node(p)
        elif sname is not None:
            raise BenchError(f"SPEF net {sname} does not list the block port {p}")
        else:
            port_node[p] = node(net)
    for net, plist in pins_of_net.items():
        for inst, pin in plist:
            pin_term.setdefault((inst, pin), node(net))  # a net without parasitics: one ideal node
    # a planted fault: one pin moved onto another net's driver or port node
    if a.move:
        m = re.fullmatch(r"([^.]+)\.([^=]+)=(.+)", a.move)
        if not m or (m.group(1), m.group(2)) not in pin_term:
            raise BenchError(f"--move {a.move}: no such instance pin")
        to = nl.find(m.group(3))
        if m.group(3) in port_node:
            target = port_node[m.group(3)]
        elif to in pins_of_net:
            i, p = pins_of_net[to][0]
            target = pin_term[(i, p)]
        else:
            raise BenchError(f"--move {a.move}: no net {m.group(3)}")
        say(f"block_tran: PLANTED FAULT: {m.group(1)}.{m.group(2)} moved from {pin_term[(m.group(1), m.group(2))]} to {target}")
        pin_term[(m.group(1), m.group(2))] = target
    # the instances
    floating = 0
    virtual = {v.upper(): v for v in gated.values()}
    switches = []
    inst_sources = {}  # --per-instance: {inst: {port: node}}
    if a.per_instance and (a.gated or a.style != "2pascl"):
        raise BenchError("--per-instance is for an ungated 2PASCL block")
    for master, inst, pins, path in insts:
        terms = []
        ports = subckt_ports(path, master)
        switch = any(p in virtual for p in ports)  # a power switch: a port named after a virtual rail
        if switch:
            switches.append(inst)
        for port in ports:
            if port in pins:
                terms.append(pin_term[(inst, port)])
            elif switch and port in virtual:
                terms.append(virtual[port])
            elif port in supplies and a.per_instance:
                # the instance on supply sources of its own (the clocks' waveforms)
                slug = re.sub(r"[^a-z0-9_]", "_", inst.lower())
                terms.append(f"{supplies[port]}_{slug}")
                inst_sources.setdefault(inst, {})[port] = f"{supplies[port]}_{slug}"
            elif port in supplies:
                terms.append(supplies[port] if switch else gated.get(port, supplies[port]))
            else:
                n = node(f"nc:{inst}:{port}")
                cards.append(f"Rnc{floating} {n} 0 1e12")
                floating += 1
                terms.append(n)
        cards.append(f"X{re.sub(r'[^A-Za-z0-9_]', '_', inst)} {' '.join(terms)} {master}")
    # stimulus
    src = []
    if a.style == "2pascl":
        src.append(tp.clock_sources(a.freq).rstrip())
    else:
        src += ["VVSS vss 0 0", "VVDD vdd 0 1.2"]
    outs = nl.outputs()
    in_sources, ctl_sources = {}, {}
    n = len(vectors)
    for i, p in enumerate(ins):
        seq = [vectors[-1][i]] + [v[i] for v in vectors]
        pts = [(0.0, 1.2 * seq[0])]
        for j in range(1, len(seq)):
            if seq[j] != seq[j - 1]:
                t0 = vector_start(j - 1, k_clk, tc)
                pts += [(t0, 1.2 * seq[j - 1]), (t0 + EDGE, 1.2 * seq[j])]
        name = f"VIN{i}"
        drive = f"{port_node[p]}_s0" if a.input_stages else port_node[p]
        in_sources[name] = drive
        src.append(f"{name} {drive} 0 PWL(" + " ".join(f"{t:.6g} {v:g}" for t, v in pts) + ")")
        for k, cell in enumerate(a.input_stages, start=1):
            # the pin driven as a 2PASCL cell drives it, by the stages on their own
            # supplies (their energy goes with the inputs', outside the sum)
            path = extracted(cell, a, work)
            includes[cell] = path
            nxt = port_node[p] if k == len(a.input_stages) else f"{port_node[p]}_s{k}"
            sup = {q: f"{q.lower()}_stages" for q in style["supplies"]}
            cards.append(tp.instance(f"stage{k}_{port_node[p]}", path, cell, dict(sup, A=drive, Y=nxt)).rstrip())
            drive = nxt
    meter_inst = {}
    for inst, sup in inst_sources.items():
        slug = re.sub(r"[^a-z0-9_]", "_", inst.lower())
        src.append(tp.dut_sources(a.freq, sup, suffix=f"_{slug}").rstrip())
        meter_inst.update({f"V{q}_{slug}": n for q, n in sup.items()})
    if a.input_stages:
        sup = {q: f"{q.lower()}_stages" for q in style["supplies"]}
        src.append(tp.dut_sources(a.freq, sup, suffix="_STAGES").rstrip())
        in_sources.update({f"V{q}_STAGES": n for q, n in sup.items()})
    for i, (p, v) in enumerate(a.hold.items()):
        ctl_sources[f"VHOLD{i}"] = port_node[p]
        src.append(f"VHOLD{i} {port_node[p]} 0 {1.2 * v:g}")
    if a.clock:
        ctl_sources["VCLK"] = port_node[a.clock[0]]
        src.append(clk_source(tc, a.clock[1], port_node[a.clock[0]]).rstrip())
    for p in outs:
        cards.append(f"CLOAD_{port_node[p]} {port_node[p]} 0 {a.load:.4g}")
    stop = (SETTLE_CLOCKS + n * k_clk + bool(a.clock)) * tc
    meters, mvecs = tp.energy_meters({**style["sources"], **in_sources, **ctl_sources, **meter_inst})
    deck = (tp.header(a.corner, a.temp, list(includes.values()), a.reltol)
            + (f".option rshunt={a.rshunt:g}\n" if a.rshunt else "")
            + "\n".join(src) + "\n" + "\n".join(cards) + "\n" + meters
            + f".tran {tc / tp.STEP_PER_CLOCK:.4g} {stop:.6g} 0 {tc / tp.TMAX_PER_CLOCK:.4g}\n")
    info = {"instances": len(insts), "skipped": skipped, "resistors": n_r, "capacitors": n_c, "coupling": n_cc,
            "spef_nets": len(spef_net), "wire_c": wire_c, "ideal_nets": ideal, "floating_pins": floating,
            "switches": switches, "inst_sources": inst_sources}
    return deck, [f"v({port_node[p]})" for p in outs] + mvecs, port_node, in_sources, ctl_sources, tc, info


def vector_start(j, k_clk, tc):
    """Vector j's input edges: where the evaluation phase of clock S + j K begins."""
    return (SETTLE_CLOCKS + j * k_clk - 0.25) * tc


def read_time(j, k_clk, tc, clocked):
    """Vector j is read at the last evaluation peak of its K clocks, or, through
    the flip-flops (clocked), one clock later: the flop captures at that last
    peak and its Q shows the bit from the next peak on (the first of vector
    j + 1)."""
    return (SETTLE_CLOCKS + (j + 1) * k_clk - 1 + clocked + 0.25) * tc


# ---- commands ----------------------------------------------------------------------

def parse_controls(a, nl):
    """--clock PIN[:falling|rising], --hold PIN=0|1,..., --gated TRUE=VIRTUAL,...
    into a.clock (pin, edge) or None, a.hold {pin: 0/1}, a.gated {TRUE: VIRTUAL}."""
    ins = nl.inputs()
    if a.clock:
        pin, _, edge = a.clock.partition(":")
        edge = edge or "falling"
        if pin not in ins or edge not in ("falling", "rising"):
            raise BenchError(f"--clock {a.clock}: give an input pin of {nl.top} and falling or rising")
        a.clock = (pin, edge)
    hold = {}
    for item in filter(None, (a.hold or "").split(",")):
        pin, _, v = item.partition("=")
        if pin not in ins or v not in ("0", "1"):
            raise BenchError(f"--hold {item}: give an input pin of {nl.top} = 0 or 1")
        hold[pin] = int(v)
    a.hold = hold
    gated = {}
    for item in filter(None, (a.gated or "").split(",")):
        t, _, v = item.partition("=")
        if t not in STYLES[a.style]["supplies"] or not v or v in STYLES[a.style]["supplies"]:
            raise BenchError(f"--gated {item}: give TRUE=VIRTUAL, TRUE a supply of the {a.style} style, VIRTUAL a new net")
        gated[t] = v
    a.gated = gated
    if a.cycles < 1:
        raise BenchError("--cycles must be at least 1")


def cmd_run(a):
    work = os.path.abspath(a.work)
    os.makedirs(os.path.join(work, "pex"), exist_ok=True)
    nl = Netlist(a.netlist)
    spef = Spef(a.spef)
    if spef.design and spef.design != nl.top:
        raise BenchError(f"{a.spef} is for {spef.design}, the netlist for {nl.top}")
    parse_controls(a, nl)
    ins = [p for p in nl.inputs() if p not in a.hold and p != (a.clock or ("",))[0]]
    vectors = vectors_for(nl, ins, a.vectors)
    models = [m for m in a.models.split(",") if m]
    expected = icarus_expected(nl, models, ins, vectors, work, a.hold, a.clock)
    deck, vecs, port_node, in_sources, ctl_sources, tc, info = build_deck(a, nl, spef, ins, vectors, work)
    open(os.path.join(work, "deck.sp"), "w").write(deck)
    outs = nl.outputs()
    clocked = bool(a.clock)
    say(f"block_tran: {nl.top} ({a.style}), {a.corner} {a.temp:g} C, f = {a.freq / 1e6:g} MHz transition "
        f"(clock {2 * a.freq / 1e6:g} MHz, Tc = {tc * 1e9:g} ns), {len(vectors)} vectors, each held for "
        f"{a.cycles} clock(s), {a.load * 1e15:g} fF on each output")
    if clocked or a.hold:
        ck = (f"flip-flop clock {a.clock[0]} ({a.clock[1]} edge at every evaluation peak; outputs read one clock "
              "after the capture at the last peak of each vector)") if clocked else "no clock"
        say(f"block_tran: {ck}; held: {', '.join(f'{p}={v}' for p, v in a.hold.items()) or 'none'}")
    if a.gated:
        say(f"block_tran: gated domain: every cell but the switches ({', '.join(info['switches']) or 'NONE'}) on "
            + ", ".join(f"{t} -> {v}" for t, v in a.gated.items())
            + " (the virtual rails are nodes fed only through the switches' extracted devices)")
    say(f"block_tran: {info['instances']} extracted cell instances; left out (no connection, no devices): "
        + (", ".join(f"{k} x{v}" for k, v in sorted(info["skipped"].items())) or "none"))
    say(f"block_tran: SPEF {a.spef}: {info['spef_nets']} nets as distributed RC ({info['resistors']} R, "
        f"{info['capacitors']} C of which {info['coupling']} coupling, {info['wire_c'] * 1e15:.3f} fF in all); nets without parasitics: "
        f"{', '.join(info['ideal_nets']) or 'none'}; unconnected cell pins: {info['floating_pins']}")
    say(f"block_tran: deck {os.path.join(work, 'deck.sp')}; expected outputs from Icarus ({', '.join(models)})")
    w = tp.run_deck(deck, vecs, f"block_tran {nl.top} {a.style} {a.corner} {a.temp:g}C{' FAULT' if a.move else ''}")
    bad, misses = 0, []
    say("  vec  inputs" + " " * max(0, len(ins) - 6) + "  expected" + " " * max(0, len(outs) - 8)
        + "  levels at the read time (V)")
    for j, vec in enumerate(vectors):
        t = read_time(j, a.cycles, tc, clocked)
        lv = [tp.at(w, port_node[o], t) for o in outs]
        ok = [tp.level_ok(v, e == 1) for v, e in zip(lv, expected[j])]
        bad += not all(ok)
        misses += [(j, o, v, e) for o, v, e, k in zip(outs, lv, expected[j], ok) if not k]
        say(f"  {j:3d}  {''.join(map(str, vec)):6}  {''.join(map(str, expected[j])):8}  "
            + " ".join(f"{v:5.3f}{'' if k else '!'}" for v, k in zip(lv, ok)) + ("  ok" if all(ok) else "  WRONG"))
    say("  outputs: " + " ".join(outs) + f"   (1: >= {tp.V_HIGH_MIN} V, 0: <= {tp.V_LOW_MAX} V; ! marks a miss)")
    t0, t1 = vector_start(0, a.cycles, tc), vector_start(len(vectors), a.cycles, tc)
    srcs = STYLES[a.style]["sources"]
    slug = {i: re.sub(r"[^a-z0-9_]", "_", i.lower()) for i in info["inst_sources"]}
    own = {f"V{q}_{slug[i]}": (i, q) for i, sup in info["inst_sources"].items() for q in sup}
    e = tp.metered_energies(w, t0, t1, {**srcs, **in_sources, **ctl_sources, **{k: None for k in own}})
    per = {k: e[k] / len(vectors) for k in srcs}
    per_instance = {}
    shared = {"VPHI": "VPHI", "VPHIB": "VPHIB", "VSS": "VVSS", "VDD": "VVDD"}
    for k, (i, q) in own.items():  # each instance's own sources, into its supply's column and its own sum
        per[shared[q]] += e[k] / len(vectors)
        per_instance[i] = per_instance.get(i, 0.0) + e[k] / len(vectors)
    total = sum(per.values())
    inputs = sum(e[k] for k in in_sources) / len(vectors)
    clock_e = e["VCLK"] / len(vectors) if clocked else 0.0
    held_e = sum(e[k] for k in ctl_sources if k != "VCLK") / len(vectors)
    say(f"block_tran: energy per vector ({a.cycles} clock(s); {t0 * 1e9:g}..{t1 * 1e9:g} ns / {len(vectors)}): "
        + ", ".join(f"{k} {v * 1e15:.3f} fJ" for k, v in per.items())
        + f"; sum of supplies {total * 1e15:.3f} fJ (not in the sum: inputs {inputs * 1e15:.3f} fJ"
        + (f", clock {clock_e * 1e15:.3f} fJ" if clocked else "")
        + (f", held pins {held_e * 1e15:.3f} fJ" if a.hold else "") + ")")
    verdict = "right" if bad == 0 else "WRONG"
    say(f"block_tran: {nl.top} {a.style} {a.corner} {a.temp:g}C {a.freq / 1e6:g} MHz, {a.cycles} clock(s) per vector: "
        f"{len(vectors) - bad} of {len(vectors)} vectors right: {verdict} logic")
    if a.json:
        res = {"top": nl.top, "style": a.style, "corner": a.corner, "temp": a.temp, "freq": a.freq,
               "vectors": len(vectors), "wrong": bad, "misses": misses, "per_supply": per, "total": total, "inputs": inputs,
               "cells": sorted({m for m, _, p in nl.instances if p}),
               "instances": info["instances"], "resistors": info["resistors"], "capacitors": info["capacitors"], "wire_c": info["wire_c"],
               "load": a.load, "netlist": a.netlist, "spef": a.spef, "cycles": a.cycles, "clocked": clocked,
               "clock_energy": clock_e, "held_energy": held_e, "gated": a.gated,
               "vector_set": a.vectors, "per_instance": per_instance, "input_stages": a.input_stages}
        os.makedirs(os.path.dirname(os.path.abspath(a.json)), exist_ok=True)
        with open(a.json + ".tmp", "w") as f:
            json.dump(res, f, indent=1)
        os.replace(a.json + ".tmp", a.json)
    return 0 if bad == 0 else 1


def less(x, y):
    """'N % less' (or 'N % more') of x against y."""
    d = 100 * (1 - x / y)
    return f"{d:.1f} % less" if d >= 0 else f"{-d:.1f} % more"


def smallest_k(rs):
    """{frequency: the smallest clocks per vector at which every 2PASCL run
    (every corner reported) is right}, from the runs themselves."""
    runs = [r for r in rs if r["style"] == "2pascl"]
    corners = {(r["corner"], r["temp"]) for r in runs}
    found = {}
    for f in {r["freq"] for r in runs}:
        at_f = [r for r in runs if r["freq"] == f]
        good = [k for k in sorted({r.get("cycles", 1) for r in at_f})
                if all(any(r.get("cycles", 1) == k and (r["corner"], r["temp"]) == c and r["wrong"] == 0 for r in at_f)
                       for c in corners)]
        if good:
            found[f] = good[0]
    return found


def multicycle_summary(rs):
    """One line per frequency: the smallest K (smallest_k) or none, and the K tried."""
    out = []
    runs = [r for r in rs if r["style"] == "2pascl"]
    where = ", ".join(f"{c} {t:g} C" for c, t in sorted({(r["corner"], r["temp"]) for r in runs}))
    found = smallest_k(rs)
    for f in sorted({r["freq"] for r in runs}, reverse=True):
        ks = ", ".join(map(str, sorted({r.get("cycles", 1) for r in runs if r["freq"] == f})))
        if f in found:
            out.append(f"At {f / 1e6:g} MHz the smallest multicycle capture with every product right at {where}: "
                       f"K = {found[f]} clocks per vector (tried K = {ks}); the comparisons above are at that K.")
        else:
            out.append(f"At {f / 1e6:g} MHz no K tried ({ks}) gives every product right at {where}.")
    return out


def cmd_report(a):
    rs = [json.load(open(p)) for p in a.json]
    seq = any(r.get("clocked") or r.get("cycles", 1) != 1 for r in rs)
    lines = [f"# {a.title}",
             "",
             f"Generated by `{a.target}` (sim/block_tran.py report); every figure below was",
             "printed by sim/block_tran.py run on the routed block: Magic-extracted cells, the SPEF's",
             "distributed RC of every signal net, the same input vectors and read times, "
             f"{rs[0]['load'] * 1e15:g} fF on each output.",
             "Energy per vector period = the energy all supplies deliver over the vector periods / vectors",
             "(-v*i integrated in ngspice; 2PASCL: VPHI, VPHIB, VSS, VDD; CMOS: VDD, VSS at 1.2 V DC);",
             "the input sources' energy is listed apart. Logic: every output of every vector, 1 >= 1.0 V,",
             "0 <= 0.5 V at the evaluation peak. Wire C: every capacitance of the SPEF (ground and coupling),",
             "the routed wiring the deck carries (each block routed by flow/design.tcl on its own core; the",
             "2PASCL row is 4.62 um high with TAP columns, the kit's 3.78 um).",
             "",
             ]
    if seq:
        lines += ["Sequential blocks: the products are read at the flip-flops' outputs one clock after the",
                  "capture at the last evaluation peak of each vector; each vector is held for the clocks",
                  "given (a multicycle capture), and its energy is over those clocks. The clock input's energy",
                  "(0/1.2 V at the flip-flops' clock pins) is listed apart, as the data inputs' are; held",
                  "controls (a switch's sleep pins) are in the inputs column.", ""]
    lines += ["| block | style | cells | wire C (fF) | corner | f (transition) | vectors | "
              + ("clocks per vector | " if seq else "") + "logic | per supply (fJ) | energy per vector (fJ) | inputs (fJ) |"
              + (" clock (fJ) |" if seq else ""),
              "|---|---|---|---|---|---|---|---|---|---|---|" + ("---|---|" if seq else "")]
    for r in rs:
        lines.append(f"| {r['top']} | {r['style']} | {', '.join(r['cells'])} | {r['wire_c'] * 1e15:.2f} | {r['corner']} {r['temp']:g} C | "
                     f"{r['freq'] / 1e6:g} MHz | {r['vectors']} | "
                     + (f"{r.get('cycles', 1)} | " if seq else "")
                     + f"{'right' if r['wrong'] == 0 else 'WRONG (%d)' % r['wrong']} | "
                     + ", ".join(f"{k} {v * 1e15 + 0.0:.2f}".replace("-0.00", "0.00") for k, v in r["per_supply"].items())
                     + f" | {r['total'] * 1e15:.3f} | {(r['inputs'] + r.get('held_energy', 0.0)) * 1e15:.3f} |"
                     + (f" {r.get('clock_energy', 0.0) * 1e15:.3f} |" if seq else ""))
    for r in rs:
        misses = r.get("misses", [])
        for j, o, v, e in misses[:MISSES_LISTED]:
            lines.append(f"- {r['top']} {r['corner']} {r['temp']:g} C {r['freq'] / 1e6:g} MHz"
                         + (f", {r.get('cycles', 1)} clock(s) per vector" if seq else "")
                         + f": vector {j}, {o} = {v:.3f} V where a {e} ({'>= 1.0 V' if e else '<= 0.5 V'}) is expected")
        if len(misses) > MISSES_LISTED:
            lines.append(f"  (and {len(misses) - MISSES_LISTED} more wrong output bits in {r['wrong']} wrong vectors)")
    found = smallest_k(rs) if seq else {}
    pairs = [(x, y) for x in rs for y in rs if x["style"] == "2pascl" and y["style"] == "cmos"
             and (x["corner"], x["temp"], x["freq"], x["vectors"]) == (y["corner"], y["temp"], y["freq"], y["vectors"])
             and x["wrong"] == 0 and (not seq or found.get(x["freq"]) == x.get("cycles", 1))]
    lines.append("")
    for x, y in pairs:
        if x["wrong"] == 0 and y["wrong"] == 0:
            k = (f" ({x.get('cycles', 1)} against {y.get('cycles', 1)} clock(s) per vector)" if seq else "")
            lines.append(f"2PASCL {x['top']} against CMOS {y['top']} at {x['corner']} {x['temp']:g} C, "
                         f"{x['freq'] / 1e6:g} MHz{k}: {x['total'] * 1e15:.3f} fJ against {y['total'] * 1e15:.3f} fJ "
                         f"per vector, {less(x['total'], y['total'])} energy"
                         + (f"; with the clock input's energy, {(x['total'] + x['clock_energy']) * 1e15:.3f} fJ against "
                            f"{(y['total'] + y['clock_energy']) * 1e15:.3f} fJ, "
                            f"{less(x['total'] + x['clock_energy'], y['total'] + y['clock_energy'])}"
                            if x.get("clocked") and y.get("clocked") else "") + ".")
        else:
            lines.append(f"{x['top']} against {y['top']}: no saving printed (a logic verdict is WRONG).")
    if seq:
        lines += [""] + multicycle_summary(rs)
    if a.note:
        lines += [""] + a.note
    text = "\n".join(lines) + "\n"
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with open(a.out + ".tmp", "w") as f:
        f.write(text)
    os.replace(a.out + ".tmp", a.out)
    print(text, end="")
    return 0


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("run")
    p.add_argument("--netlist", required=True)
    p.add_argument("--spef", required=True)
    p.add_argument("--models", required=True, help="comma-separated Verilog model files")
    p.add_argument("--pex", required=True)
    p.add_argument("--gds")
    p.add_argument("--well", default="VPHI")
    p.add_argument("--style", choices=sorted(STYLES), default="2pascl")
    p.add_argument("--corner", default="mos_tt", choices=["mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"])
    p.add_argument("--temp", type=float, default=27)
    p.add_argument("--freq", type=float, default=50e6)
    p.add_argument("--vectors", default="all", help="all, a count (random), or a file of PORT=VALUE lines")
    p.add_argument("--cycles", type=int, default=1, help="clocks each vector is held (a multicycle capture)")
    p.add_argument("--clock", help="PIN[:falling|rising]: the flip-flops' clock (a sequential block)")
    p.add_argument("--hold", help="PIN=0|1,...: inputs held constant (e.g. a switch's control)")
    p.add_argument("--reltol", type=float, default=1e-4, help="ngspice reltol (default 1e-4, the energy benches')")
    p.add_argument("--rshunt", type=float, help="a resistor from every node to ground (ngspice rshunt), e.g. 1e12: "
                   "the operating point of a block with flip-flops")
    p.add_argument("--gated", help="TRUE=VIRTUAL,...: a power-gated domain (as flow/block_spice.py --gated)")
    p.add_argument("--load", type=float, default=10e-15)
    p.add_argument("--input-stages", type=lambda x: [c for c in x.split(",") if c], default=[],
                   help="cells (e.g. INV_X1,INV_X1) between each input source and its pin, on their own "
                   "supplies (energy listed with the inputs'): the pins driven as in a 2PASCL design")
    p.add_argument("--per-instance", action="store_true",
                   help="every cell instance on supply sources of its own: its energy per vector in the JSON")
    p.add_argument("--move", help="planted fault: INST.PIN=NET")
    p.add_argument("--json")
    p.add_argument("--work", required=True)
    p = sub.add_parser("report")
    p.add_argument("--json", action="append", required=True)
    p.add_argument("--out", required=True)
    p.add_argument("--title", default="The block after extraction: 2PASCL against CMOS")
    p.add_argument("--target", default="make block-report")
    p.add_argument("--note", action="append", default=[], help="a line of text after the figures (a claim quoted, not a result)")
    a = ap.parse_args()
    try:
        sys.exit(cmd_run(a) if a.cmd == "run" else cmd_report(a))
    except (BenchError, NetlistError, tp.SimError, OSError) as e:
        print(f"block_tran: {e}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Every input vector of every logic cell: ngspice on the extracted netlist
(clocks held at their evaluation levels: VPHI = VDD, VPHIB = 0 V, at the
corner's supply, sim/characterize.py CORNERS) against
the cell's Verilog model under Icarus. Exit 1 on any difference.

    sim/logic_check.py --verilog views/otadia.v --pex build/pex --cells build/cells --corner tt

The ngspice output is read after 20 ns of DC inputs: high >= 5/6 VDD, low <=
5/12 VDD (the 2PASCL criterion; 1.0 V and 0.5 V at 1.2 V), anything between is a failure.

A flip-flop (declared `ff`) has no input vector to hold: it runs one clocked
sequence (SEQ, STEP ns per step, 0 / VDD inputs with 100 ps edges, clocks
at their evaluation levels) in which every data value is captured at an
active clock edge, the data input changes while the clock is at either
level, and the clock's other edge comes with either data value; the output
is read at the end of every step in ngspice and in Icarus (the same
sequence) and must agree from the first active edge on (before it the
model's state is x).
"""
import argparse
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import characterize as ch  # noqa: E402
import twopascl as tp  # noqa: E402


def vectors(c):
    return [{p: bool(k >> i & 1) for i, p in enumerate(c["inputs"])} for k in range(2 ** len(c["inputs"]))]


def spice_level(args):
    c, pex, corner, temp, vec = args
    deck = tp.header(corner, temp, [pex]) + ch.dc_supplies()
    drive = {}
    for p, v in vec.items():
        deck += f"V{p} in_{p} 0 {tp.VDD if v else 0}\n"
        drive[p] = f"in_{p}"
    ch.output_nodes(c, drive)
    deck += tp.instance("dut", pex, c["name"], ch.conn(c, drive)) + ".tran 0.1n 20n\n"
    state = "".join(f"{p}{int(x)}" for p, x in vec.items()) or "none"
    outs = [drive[o] for o in c["outputs"]]
    w = tp.run_deck(deck, [f"v({n})" for n in outs], f"logic {c['name']} {state} {corner} {temp}C")
    levels = []
    for n in outs:
        v = float(w[tp.vname(f"v({n})")][-1])
        levels.append((v, 1 if v >= tp.V_HIGH_MIN else 0 if v <= tp.V_LOW_MAX else None))
    return levels


def icarus_bits(vfile, c, vecs, wait):
    """Icarus on the model: apply each vector, wait (a list of delay lines
    around the $display), print every output; per vector, the output bits
    in c's output order (None for x or z)."""
    ins, outs = c["inputs"], c["outputs"]
    tb = ["`timescale 1ns/1ps", "module tb;"] + [f"  reg {p};" for p in ins] + [f"  wire {y};" for y in outs]
    tb.append(f"  {c['name']} dut (" + ", ".join(f".{p}({p})" for p in ins + outs) + ");")
    tb.append("  initial begin")
    before, after = wait
    for vec in vecs:
        tb += [f"    {p} = 1'b{int(vec[p])};" for p in ins]
        tb += [f"    #{before:g};"] + [f'    $display("%b", {y});' for y in outs] + ([f"    #{after:g};"] if after else [])
    tb += ["    $finish;", "  end", "endmodule"]
    with tempfile.TemporaryDirectory() as d:
        open(os.path.join(d, "tb.v"), "w").write("\n".join(tb) + "\n")
        exe = os.path.join(d, "tb.vvp")
        subprocess.run(["iverilog", "-gspecify", "-o", exe, os.path.join(d, "tb.v"), vfile], check=True)
        out = subprocess.run(["vvp", "-n", exe], capture_output=True, text=True, check=True).stdout.split()
    bits = [int(x) if x in "01" else None for x in out if x in ("0", "1", "x", "z")]
    if len(bits) != len(vecs) * len(outs):
        raise RuntimeError(f"{c['name']}: Icarus printed {len(bits)} bits for {len(vecs)} steps x {len(outs)} outputs")
    return [bits[i * len(outs):(i + 1) * len(outs)] for i in range(len(vecs))]


def verilog_levels(vfile, c, vecs):
    """Run Icarus on the model: per vector, the output bits (in c's output order)."""
    return icarus_bits(vfile, c, vecs, (10, 0))


STEP = 10  # ns per step of a flip-flop sequence
# (data, clock level) per step for a falling-edge flop (a rising-edge flop
# runs it with the clock inverted): captures of 0, 1, 1, 0, 1, 0, data changes
# while the clock is low and while it is high, and the clock's rising edge
# with data at 0 and at 1 (no capture).
SEQ = [(0, 1), (0, 0), (1, 0), (1, 1), (1, 0), (0, 0), (0, 1), (1, 1), (0, 1), (0, 0), (1, 1), (1, 0),
       (1, 1), (1, 0), (0, 1), (1, 1), (0, 1), (0, 0), (1, 0), (1, 1), (1, 0)]


def ff_sequence(c):
    ff = c["ff"]
    inv = ff["edge"] == "rising"
    return [{ff["next_state"]: d, ff["clock"]: ck ^ inv} for d, ck in SEQ]


def ff_spice(args):
    """The output levels at the end of every step of the sequence."""
    c, pex, corner, temp = args
    seq = ff_sequence(c)
    deck = tp.header(corner, temp, [pex]) + ch.dc_supplies()
    drive = {}
    for p in c["inputs"]:
        pts = [f"0 {tp.VDD * seq[0][p]:g}"]
        for k in range(1, len(seq)):
            if seq[k][p] != seq[k - 1][p]:
                t = k * STEP
                pts += [f"{t}n {tp.VDD * seq[k - 1][p]:g}", f"{t + 0.1:g}n {tp.VDD * seq[k][p]:g}"]
        deck += f"V{p} in_{p} 0 PWL(" + " ".join(pts) + ")\n"
        drive[p] = f"in_{p}"
    ch.output_nodes(c, drive)
    deck += tp.instance("dut", pex, c["name"], ch.conn(c, drive)) + f".tran 0.05n {len(seq) * STEP}n\n"
    outs = [drive[o] for o in c["outputs"]]
    w = tp.run_deck(deck, [f"v({n})" for n in outs], f"logic {c['name']} sequence {corner} {temp}C")
    rows = []
    for k in range(len(seq)):
        t = (k + 1) * STEP * 1e-9 - 0.5e-9  # just before the next step's edges
        levels = []
        for n in outs:
            v = tp.at(w, n, t)
            levels.append((v, 1 if v >= tp.V_HIGH_MIN else 0 if v <= tp.V_LOW_MAX else None))
        rows.append(levels)
    return rows


def ff_verilog(vfile, c):
    """Icarus on the model, the same sequence: output bits per step (None for x)."""
    return icarus_bits(vfile, c, ff_sequence(c), (STEP - 0.5, 0.5))


def ff_check(a, c, corner, temp, ex):
    """Returns the number of differences (printed step by step)."""
    pex = os.path.join(a.pex, c["name"] + ".spice")
    spice = ex.submit(ff_spice, (c, pex, corner, temp)).result()
    model = ff_verilog(a.verilog, c)
    bad, started = 0, False
    for k, (vec, levels, bits) in enumerate(zip(ff_sequence(c), spice, model)):
        ins = " ".join(f"{p}={x}" for p, x in vec.items())
        for y, (v, s), m in zip(c["outputs"], levels, bits):
            started |= m is not None
            if not started:
                print(f"{c['name']:9} step {k:2} {ins:12} {y:3} ngspice {v:.3f} V -> {s}  Verilog x  (before the first capture)")
                continue
            same = s is not None and s == m
            bad += not same
            print(f"{c['name']:9} step {k:2} {ins:12} {y:3} ngspice {v:.3f} V -> {s}  Verilog {m}  {'ok' if same else 'DIFFERENT'}")
    if not started:
        raise RuntimeError(f"{c['name']}: the model never leaves x in the sequence")
    return bad


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--verilog", required=True)
    ap.add_argument("--pex", required=True)
    ap.add_argument("--cells", required=True)
    ap.add_argument("--sym", default="cells")
    ap.add_argument("--corner", choices=sorted(ch.CORNERS), required=True)
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("OTADIA_SIM_JOBS", len(os.sched_getaffinity(0)))))
    a = ap.parse_args()
    corner, temp = ch.use_corner(a.corner)  # the corner's supply for every deck and level
    bad = 0
    logic = [c for c in ch.cell_info(a.sym, a.cells) if c["outputs"]]
    with ThreadPoolExecutor(a.jobs) as ex:
        for c in logic:
            if c["ff"]:
                bad += ff_check(a, c, corner, temp, ex)
                continue
            vecs = vectors(c)
            pex = os.path.join(a.pex, c["name"] + ".spice")
            spice = list(ex.map(spice_level, [(c, pex, corner, temp, v) for v in vecs]))
            model = verilog_levels(a.verilog, c, vecs)
            for vec, levels, bits in zip(vecs, spice, model):
                ins = " ".join(f"{p}={int(x)}" for p, x in vec.items()) or "(no inputs)"
                for y, (v, s), m in zip(c["outputs"], levels, bits):
                    same = s is not None and s == m
                    bad += not same
                    print(f"{c['name']:9} {ins:14} {y:3} ngspice {v:.3f} V -> {s}  Verilog {m}  {'ok' if same else 'DIFFERENT'}")
    print(f"logic_check {a.corner}: {len(logic)} cells, {bad} differences")
    return 1 if bad else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RuntimeError as e:
        ch.fail(str(e))

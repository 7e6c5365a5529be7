#!/usr/bin/env python3
"""Per-cell reports (issue 11, items 4 and 5), every cell derived from its
declaration (cells/<dir>/<dir>.toml, read by sim/cells.py): adding a cell
folder adds its rows.

    sim/cell_reports.py energy --pex build/pex --kit-pex build/pex/kit --out reports/cell_energy.md
    sim/cell_reports.py energy ... --cells INV_X1 --freqs 10e6 --check reports/cell_energy.md
    sim/cell_reports.py depth  --pex build/pex --out reports/logic_depth.md
    sim/cell_reports.py plots  --pex build/pex --kit-pex build/pex/kit --img build/views/img
    sim/cell_reports.py depth  --pex build/pex --corners tt27 --check reports/logic_depth.md
                               [--subst 2=PEX:SUBCKT] [--converge]

energy: every cell with a function and inputs, in the truth-table bench of
sim/twopascl.py (truth_table_deck: each input through its extracted input
stages, the de Bruijn order in which every vector-to-vector transition
follows once, 10 fF on each output; the further INV of load_inv is left out:
10 fF only), the cell alone on its own supply sources (VPHI, VPHIB, VSS,
VDD), each integrated inside ngspice (twopascl.energy_meters). Energy per
cycle = the energy over the 4^n evaluated clocks of the order (2^n inputs;
the circuit is in the same state at both ends of that window) divided by
4^n: the mean energy of one power-clock period (one evaluation) over every
input transition, each equally often. The input stages' supplies and the
input sources are listed apart ("input fJ"). Beside it, the kit cell named by
`kit` (extracted from the kit GDS by sim/pex.py into --kit-pex), or the
composite of kit cells of `kit_netlist` (sim/kit_cells.py composite_spice:
the cell folder's subcircuit with every kit cell extracted), at 1.2 V DC,
the same input order, its inputs through the kit counterparts of the input
stages (sg13g2_inv_1 for INV_X1, ...), on its own VDD/VSS sources. Both are
read by the logic criterion of sim/twopascl.py (twopascl.truth_rows) at the
same instants; a saving is printed only where both are right.
Cells with `table2` (default: a cell whose one output is the XOR2 of its two
inputs) also get the second reference document's Table 2: transistors (the
M cards of the hand CDL; the kit's from the kit CDL where it lies), energy at
1 and 10 MHz, and the worst glitch at the output.

depth: logic depth per evaluation phase (see depth_bench).

plots: the datasheets' pictures (views/datasheets/<CELL>.md links them; PNG,
never committed): per combinational cell, energy per cycle against the
transition frequency (PLOT_SWEEP freqs at its load) and against the load
(its loads at its freq), the cell and its kit cell, each point one run of
the energy bench above. A hollow marker: a point whose logic is wrong.
"""
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import cells as cdecl  # noqa: E402
import energy_report  # noqa: E402
import kit_cells  # noqa: E402
import twopascl as tp  # noqa: E402

CORNER, TEMP = "mos_tt", 27
FREQS = [1e6, 10e6, 50e6, 100e6]
TABLE2_FREQS = [1e6, 10e6]
LOAD = 10e-15
RELTOL = energy_report.TABLE_ACC[1]
DUT_OURS = {"VPHI": "vphi_d", "VPHIB": "vphib_d", "VSS": "vss_d", "VDD": "vdd_d"}
DUT_KIT = {"VSS": "vss_d", "VDD": "vdd_d"}
STAGE_SOURCES = {"VPHI": "vphi", "VPHIB": "vphib", "VVSS": "vss", "VVDD": "vdd"}
KIT_SUPPLIES = {"VDD", "VSS"}
GLITCH_SAMPLES = 400
# The datasheet plots' sweep: small (9 points per side and cell, the 10 fF,
# 10 MHz point shared), the corner of the energy report.
PLOT_SWEEP = {"freqs": [1e6, 5e6, 10e6, 50e6, 100e6], "load": LOAD, "loads": [2e-15, 5e-15, 10e-15, 20e-15, 50e-15],
              "freq": 10e6, "corner": CORNER, "temp": TEMP}


def fj(x):
    return f"{x * 1e15:8.2f}"


def jobs_default():
    return int(os.environ.get("OTADIA_SIM_JOBS", len(os.sched_getaffinity(0))))


def is_logic_cell(c):
    """A combinational cell with inputs: the energy bench's (and the datasheet plots') cells."""
    return bool(c["functions"] and c["inputs"])


def logic_cells(sym=None, names=None):
    cs = [c for c in cdecl.load(sym) if is_logic_cell(c)]
    if names:
        unknown = set(names) - {c["name"] for c in cs}
        if unknown:
            raise RuntimeError(f"not a combinational cell with inputs: {', '.join(sorted(unknown))}")
        cs = [c for c in cs if c["name"] in names]
    return cs


def need(path):
    if not os.path.exists(path):
        raise RuntimeError(f"{path}: no extracted netlist (run make pex kit-pex, or sim/pex.py)")
    return path


def kit_of(name, by_name):
    c = by_name.get(name)
    if not c or not c["kit"]:
        raise RuntimeError(f"{name}: no single kit cell declared (its toml `kit`; an input stage cannot be a kit_netlist)")
    return c["kit"]


def kit_cell(cell, kit_pex, kit_name=None):
    """The kit cell (or a composite's subcircuit, kit_name) as a bench cell
    (its own port names) and {our output: kit port}."""
    kit_name = kit_name or cell["kit"]
    ports = tp.subckt_ports(kit_pex, kit_name)
    missing = [p for p in cell["inputs"] if p not in ports]
    if missing:
        raise RuntimeError(f"{kit_name}: no input port {', '.join(missing)} (ports {' '.join(ports)})")
    outs = [p for p in ports if p not in KIT_SUPPLIES and p not in cell["inputs"]]
    m = {}
    for o in cell["outputs"]:
        if o in cell["kit_pins"]:
            m[o] = cell["kit_pins"][o]
        elif o in outs:
            m[o] = o
        elif len(outs) == 1 and len(cell["outputs"]) == 1:
            m[o] = outs[0]
        else:
            raise RuntimeError(f"{cell['name']}: output {o} has no port of {kit_name} ({' '.join(outs)}); "
                               "declare kit_pins in its toml")
        if m[o] not in outs:
            raise RuntimeError(f"{cell['name']}: kit_pins {o} = {m[o]!r} is not an output port of {kit_name}")
    kc = dict(cell, name=kit_name, outputs=[m[o] for o in cell["outputs"]], load_inv=False)
    return kc, m


def window(order, f):
    """The 4^n evaluated clocks: from the input edge of the first vector of the
    de Bruijn order to the edge that starts it again."""
    tc = 0.5 / f
    n = len(order) - tp.TT_SETTLE_CLOCKS - 1
    t0 = (tp.TT_SETTLE_CLOCKS - 0.25) * tc
    return t0, t0 + n * tc, n


def glitch(w, cell, order, f, out_port):
    """Worst glitch at the outputs: over every evaluated clock whose input
    vector changed while the output's logic value did not, the largest
    excursion of the output towards the wrong level against the same output
    in the clock where that vector is held (the de Bruijn order holds each
    vector once), compared at the same phase over the whole clock period from
    the input edge. Returns (volts, time of the worst point, 'a->b')."""
    tc = 0.5 / f
    ks = range(tp.TT_SETTLE_CLOCKS, len(order))
    held = {order[k]: k for k in ks if order[k - 1] == order[k]}
    phase = np.arange(GLITCH_SAMPLES) / GLITCH_SAMPLES * tc
    ins = cell["inputs"]
    vec = lambda v: {p: bool(v >> i & 1) for i, p in enumerate(ins)}
    worst = (-np.inf, 0.0, "")
    for o in cell["outputs"]:
        col = w[tp.vname(f"v(y_{out_port.get(o, o).lower()})")]
        for k in ks:
            a, b = order[k - 1], order[k]
            want = cdecl.evaluate(cell["functions"][o], vec(b))
            if a == b or cdecl.evaluate(cell["functions"][o], vec(a)) != want:
                continue
            t = (k - 0.25) * tc + phase
            tr = (held[b] - 0.25) * tc + phase
            dv = np.interp(t, w["time"], col) - np.interp(tr, w["time"], col)
            dv = -dv if want else dv
            i = int(np.argmax(dv))
            if dv[i] > worst[0]:
                bits = lambda v: "".join(str(v >> j & 1) for j in range(len(ins)))
                worst = (float(dv[i]), float(t[i]), f"{o}: {''.join(ins)} {bits(a)}->{bits(b)}")
    return worst


def energy_point(args):
    """One cell ('ours') or its kit cell ('kit') at one frequency and load:
    (dut energies {source: J per cycle}, input energy J per cycle, logic right,
    worst glitch)."""
    side, cell, f, load, a, by_name = args
    if side == "ours":
        stages = [(need(os.path.join(a.pex, s + ".spice")), s) for s in cell["input_stages"]]
        bench, dut, out_port = cell, DUT_OURS, {}
        pex_cell = need(os.path.join(a.pex, cell["name"] + ".spice"))
    else:
        stages = [(need(os.path.join(a.kit_pex, k + ".spice")), k)
                  for k in (kit_of(s, by_name) for s in cell["input_stages"])]
        if cell["kit_netlist"]:  # a composite: its subcircuit of extracted kit cells
            pex_cell, kit_name = kit_cells.composite_spice(cell, a.kit_pex)
        else:
            pex_cell, kit_name = need(os.path.join(a.kit_pex, cell["kit"] + ".spice")), cell["kit"]
        bench, out_port = kit_cell(cell, pex_cell, kit_name)
        dut = DUT_KIT
    deck, vecs, order, stop = tp.truth_table_deck(bench, pex_cell, stages[0][0], CORNER, TEMP, f, load, stages,
                                                  reltol=RELTOL, dut_supplies=dut, load_inv=False)
    dut_src = {f"V{p}_D": n for p, n in dut.items()}
    in_src = dict(STAGE_SOURCES, **{f"V{p.lower()}": f"{p.lower()}_0" for p in cell["inputs"]})
    lines, mv = tp.energy_meters(dict(dut_src, **in_src))
    w = tp.run_deck(deck + lines, vecs + mv,
                    tp.bench_name(f"cell energy {bench['name']}", CORNER, TEMP, f, load, reltol=RELTOL))
    t0, t1, n = window(order, f)
    e = tp.metered_energies(w, t0, t1, dut_src)
    e_in = sum(tp.metered_energies(w, t0, t1, in_src).values())
    rows = tp.truth_rows(w, cell, order, f, len(stages), out_port=out_port, load_inv=False)
    ok = all(r[-1] for r in rows)
    return {k: v / n for k, v in e.items()}, e_in / n, ok, glitch(w, cell, order, f, out_port)


def sums(e):
    return sum(e.values())


def energy_row(cell, f, ours, kit):
    e, ein, ok, _ = ours
    g = lambda k: fj(e.get(f"V{k}_D", 0.0))
    row = (f"| {cell['name']} | {f / 1e6:g} | {g('VPHI')} | {g('VPHIB')} | {g('VSS')} | {g('VDD')} | "
           f"**{fj(sums(e))}** | {fj(ein)} | {'right' if ok else 'WRONG'} | ")
    if kit is None:
        return row + f"{cell['kit_label'] or '—'} | — | — | — | — |"
    ek, eink, okk, _ = kit
    sk = sums(ek)
    saving = f"{100 * (1 - sums(e) / sk):6.1f}" if ok and okk and sk > 0 else "     —"
    return row + f"{cell['kit_label']} | **{fj(sk)}** | {fj(eink)} | {'right' if okk else 'WRONG'} | {saving} |"


ENERGY_HEAD = ("| cell | f / MHz | VPHI fJ | VPHIB fJ | VSS fJ | VDD fJ | sum fJ | input fJ | logic | kit cell | "
               "kit sum fJ | kit input fJ | kit logic | saving % |\n|" + "---|" * 14)


def transistors_cdl(path, subckt):
    """Transistors of a subcircuit in a CDL: its M cards (times m=)."""
    n, inside = 0, False
    for line in open(path):
        f = line.split()
        if not f:
            continue
        if f[0].upper() == ".SUBCKT":
            inside = f[1] == subckt
        elif f[0].upper() == ".ENDS":
            inside = False
        elif inside and f[0][0] in "Mm":
            m = re.search(r"\bm=(\d+)", line)
            n += int(m.group(1)) if m else 1
    if not n:
        raise RuntimeError(f"{path}: no transistors in {subckt}")
    return n


def kit_cdl():
    return cdecl.kit_cdl()


def parse_row(line):
    cols = [c.strip().strip("*").strip() for c in line.strip().strip("|").split("|")]
    return cols


def cmd_energy(a):
    by_name = {c["name"]: c for c in cdecl.load(a.sym)}
    cs = logic_cells(a.sym, a.cells.split(",") if a.cells else None)
    freqs = [float(x) for x in a.freqs.split(",")] if a.freqs else FREQS
    t2 = [c for c in cs if c["table2"]]
    pts = [(c, f) for c in cs for f in freqs]
    pts += [(c, f) for c in t2 for f in TABLE2_FREQS if f not in freqs]
    jobs = ([("ours", c, f, LOAD, a, by_name) for c, f in pts]
            + [("kit", c, f, LOAD, a, by_name) for c, f in pts if c["kit_cells"]])
    print(f"cell energy: {len(cs)} cells, {len(jobs)} ngspice runs, {a.jobs} at a time", flush=True)
    with ThreadPoolExecutor(a.jobs) as ex:
        res = dict(zip([(j[0], j[1]["name"], j[2]) for j in jobs], ex.map(energy_point, jobs)))
    rows = []
    for c in cs:
        for f in freqs:
            r = energy_row(c, f, res[("ours", c["name"], f)], res.get(("kit", c["name"], f)))
            rows.append(r)
            print(r)
    if a.check:
        return check_rows(a.check, rows)
    if not a.out:
        return 0
    lines = ["# Energy per cycle of every combinational cell beside its kit cell", "",
             f"Generated by `sim/cell_reports.py energy` (`make cell-reports`) at {CORNER} {TEMP:g} C on "
             "Magic-extracted netlists (sim/pex.py, devices at pre_layout=0; the kit cells extracted from the kit "
             f"GDS where it lies), reltol {RELTOL:g}, {LOAD * 1e15:g} fF on each output. f is the transition "
             "frequency of sim/twopascl.py (power clock at 2f). Each cell runs in the truth-table bench "
             "(twopascl.truth_table_deck): each input through its extracted input stages (the toml's "
             "`input_stages`, two INV_X1 by default), the de Bruijn input order in which every vector-to-vector "
             "transition (and every held vector) occurs once per 4^n clocks. The cell alone is on its own "
             "supply sources; each source's energy is integrated inside ngspice (twopascl.energy_meters). "
             "**Energy per cycle** = the energy over those 4^n clocks / 4^n: the mean energy of one power-clock "
             "period (one evaluation) over every input transition. The sum is over every supply (VPHI, VPHIB, "
             "VSS, VDD; VPHIB returns charge, so its term is negative). \"input fJ\" is the energy of the input "
             "stages' supplies and the input sources per cycle, listed apart, not in the sum. The kit cell "
             "(the toml's `kit`; where the kit has no cell of the function, the toml's `kit_netlist`: a "
             "subcircuit in the cell's folder of the kit cells that yosys/abc map the function to on the kit "
             "Liberty, `sim/kit_cells.py synth` checks that, e.g. `sg13g2_xor2_1 + sg13g2_and2_1` for HA_X1, "
             "each kit cell extracted from the kit GDS, all on the same VDD/VSS sources, its energy the sum over "
             "them) runs at 1.2 V DC with the same input order, its inputs through the kit "
             "counterparts of the input stages (the `kit` of each stage cell), on its own VDD/VSS. Logic: the "
             f"criterion of sim/twopascl.py (high >= {tp.V_HIGH_MIN} V, low <= {tp.V_LOW_MAX} V at each "
             "evaluation peak, every vector) for both, at the same instants; a saving is printed only where "
             "both are right (— otherwise). `make check-cell_energy_row` re-runs one row.", "",
             ENERGY_HEAD] + rows
    if t2:
        kits = list(dict.fromkeys(c["kit_label"] for c in t2 if c["kit_cells"]))
        lines += ["", "## XOR2 cells side by side (the second reference document's Table 2)", "",
                  "Cells whose toml has `table2` (default: a cell whose one output is the XOR2 of its two inputs), "
                  "and their kit cell. Transistors: the M cards of the cell's hand CDL (cells/<dir>/<dir>.cdl; "
                  "the kit's from the kit CDL where it lies). Energy per cycle as above. **Worst glitch**: over "
                  "every evaluated clock whose input vector changed while the output's logic value did not, the "
                  "largest excursion of the output towards the wrong level, against the same output in the clock "
                  f"where that vector is held, compared at the same phase over the whole clock period "
                  f"({GLITCH_SAMPLES} points) from the input edge; the transition where it occurs is named.", "",
                  "| cell | transistors | " + " | ".join(f"E {f / 1e6:g} MHz fJ | logic" for f in TABLE2_FREQS)
                  + " | " + " | ".join(f"worst glitch {f / 1e6:g} MHz mV (at)" for f in TABLE2_FREQS) + " |",
                  "|" + "---|" * (2 + 3 * len(TABLE2_FREQS))]
        entries = [(c["name"], "ours", c, transistors_cdl(os.path.join(REPO_CELLS(a), c["dir"], c["dir"] + ".cdl"),
                                                          c["name"])) for c in t2]
        for k in kits:
            c = next(x for x in t2 if x["kit_label"] == k)
            entries.append((k + " (kit, 1.2 V)", "kit", c, sum(transistors_cdl(kit_cdl(), x) for x in c["kit_cells"])))
        for label, side, c, n in entries:
            r = [res[(side, c["name"], f)] for f in TABLE2_FREQS]
            lines.append(f"| {label} | {n} | " + " | ".join(f"{fj(sums(x[0]))} | {'right' if x[2] else 'WRONG'}"
                                                           for x in r)
                         + " | " + " | ".join(f"{1e3 * x[3][0]:7.1f} ({x[3][2]}, {x[3][1] * 1e9:.1f} ns)" for x in r)
                         + " |")
        for l in lines[-len(entries):]:
            print(l)
    tp.write_atomic(a.out, "\n".join(lines) + "\n")
    print(f"cell energy: wrote {a.out}")
    return 0


def cmd_plots(a):
    """The datasheet plots (see the module text): PLOT_SWEEP's points, both sides, then two PNG per cell."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import NullFormatter
    by_name = {c["name"]: c for c in cdecl.load(a.sym)}
    cs = logic_cells(a.sym, a.cells.split(",") if a.cells else None)
    sw = PLOT_SWEEP
    pts = sorted({(f, sw["load"]) for f in sw["freqs"]} | {(sw["freq"], l) for l in sw["loads"]})
    jobs = [(side, c, f, l, a, by_name) for c in cs for side in (("ours", "kit") if c["kit_cells"] else ("ours",))
            for f, l in pts]
    print(f"datasheet plots: {len(cs)} cells, {len(jobs)} ngspice runs, {a.jobs} at a time", flush=True)
    with ThreadPoolExecutor(a.jobs) as ex:
        res = dict(zip([(j[0], j[1]["name"], j[2], j[3]) for j in jobs], ex.map(energy_point, jobs)))
    os.makedirs(a.img, exist_ok=True)
    for c in cs:
        sides = [("ours", c["name"])] + ([("kit", f"{c['kit_label']} (kit, {tp.VDD:g} V DC)")] if c["kit_cells"] else [])
        for what, xs, key, scale, xlabel, fixed in (
                ("freq", sw["freqs"], lambda x: (x, sw["load"]), 1e-6, "transition frequency / MHz",
                 f"{sw['load'] * 1e15:g} fF"),
                ("load", sw["loads"], lambda x: (sw["freq"], x), 1e15, "load on each output / fF",
                 f"{sw['freq'] / 1e6:g} MHz")):
            fig, ax = plt.subplots(figsize=(5.5, 3.8))
            for (side, label), colour in zip(sides, ("tab:blue", "tab:red")):
                r = [res[(side, c["name"]) + key(x)] for x in xs]
                e = [sums(p[0]) * 1e15 for p in r]
                ax.plot([x * scale for x in xs], e, "-", color=colour, label=label)
                for x, y, p in zip(xs, e, r):
                    ax.plot(x * scale, y, "o", color=colour, mfc=colour if p[2] else "none")
                print(f"{c['name']} {what} {side}: " + ", ".join(f"{x * scale:g}: {y:.2f} fJ{'' if p[2] else ' (WRONG)'}"
                                                                 for x, y, p in zip(xs, e, r)))
            ax.set_xscale("log")
            # ticks at the swept points only (log minor labels overlap at 2..5)
            ax.xaxis.set_minor_formatter(NullFormatter())
            ax.set_xticks([x * scale for x in xs], [f"{x * scale:g}" for x in xs])
            ax.set_ylim(bottom=0)
            ax.set_xlabel(xlabel)
            ax.set_ylabel("energy per cycle / fJ")
            ax.set_title(f"{c['name']}, {fixed}, {CORNER} {TEMP:g} C", fontsize=10)
            ax.grid(True, which="both", alpha=0.3)
            ax.legend(fontsize=8)
            fig.tight_layout()
            path = os.path.join(a.img, f"{c['name']}_energy_{what}.png")
            fig.savefig(path + ".tmp.png", dpi=100)
            plt.close(fig)
            os.replace(path + ".tmp.png", path)
    print(f"datasheet plots: wrote {2 * len(cs)} PNG in {a.img}")
    return 0


def REPO_CELLS(a):
    return a.sym or os.path.join(cdecl.REPO, "cells")


def check_rows(report, rows, rel=0.01, abs_fj=0.02):
    """Each re-run row must be in the committed report: same cell, frequency,
    kit cell and verdicts; every figure within rel (1 %) or abs_fj (0.02 fJ)."""
    committed = {}
    for line in open(report):
        if line.startswith("| ") and not line.startswith("| cell"):
            c = parse_row(line)
            committed[(c[0], c[1])] = c
    good = True
    for r in rows:
        c = parse_row(r)
        old = committed.get((c[0], c[1]))
        if old is None or len(old) != len(c):
            print(f"check: no row {c[0]} {c[1]} MHz in {report}")
            good = False
            continue
        bad = []
        for h, x, y in zip(ENERGY_HEAD.split("\n")[0].strip("|").split("|"), c, old):
            try:
                fx, fy = float(x), float(y)
                if abs(fx - fy) > max(abs_fj, rel * abs(fy)):
                    bad.append(f"{h.strip()}: {y} committed, {x} now")
            except ValueError:
                if x != y:
                    bad.append(f"{h.strip()}: {y!r} committed, {x!r} now")
        print(f"check {c[0]} {c[1]} MHz: " + ("reproduced" if not bad else "DIFFERS: " + "; ".join(bad)))
        good &= not bad
    print(f"cell energy check against {report}: {'every row reproduced' if good else 'NOT reproduced'}")
    return 0 if good else 1


# ---- logic depth ----------------------------------------------------------------

DEPTH_FREQ = 50e6
# Input value per clock: 4 settling clocks, then twice the binary de Bruijn
# order B(2, 3) (every 3-clock pattern of the input: a value held 1, 2 and 3
# clocks after a change, each after both values), then one more clock.
DEPTH_SETTLE = [0, 1, 1, 0]
DEPTH_BITS = DEPTH_SETTLE + [0, 0, 0, 1, 0, 1, 1, 1] * 2 + [0]
DEPTH_START, DEPTH_MAX = 8, 64
CORNER_NAMES = {"tt27": ("mos_tt", 27), "ss125": ("mos_ss", 125), "ss27": ("mos_ss", 27)}
# The chains of the report: (cell folder, signal input pin).
DEPTH_CHAINS = [("inv_x1", "A"), ("nand2_x1", "A"), ("nand2_x1", "B")]


def sensitizing_ties(cell, pin, out):
    """Constant values of the other inputs that make `out` follow `pin`
    (all-ones tried first), and whether the stage inverts."""
    others = [p for p in cell["inputs"] if p != pin]
    for m in range(2 ** len(others) - 1, -1, -1):
        tie = {p: bool(m >> i & 1) for i, p in enumerate(others)}
        g0 = cdecl.evaluate(cell["functions"][out], dict(tie, **{pin: False}))
        g1 = cdecl.evaluate(cell["functions"][out], dict(tie, **{pin: True}))
        if g0 != g1:
            return tie, g0
    raise RuntimeError(f"{cell['name']}: {out} does not depend on {pin}")


def tie_cells(all_cells):
    """{True: (TIEHI name, port), False: (TIELO name, port)} from the declarations
    (the cells without inputs whose one function is the constant)."""
    t = {}
    for c in all_cells:
        if c["functions"] and not c["inputs"] and len(c["outputs"]) == 1:
            v = c["functions"][c["outputs"][0]].strip()
            if v in ("0", "1"):
                t[v == "1"] = (c["name"], c["outputs"][0])
    return t


def depth_bench(a, cdir, pin, corner, temp, stages, subst, step_scale=1.0, reltol=None):
    """`stages` scored stages of the cell plus one more (so that the last scored
    node also carries a gate input), every stage output with 10 fF; each
    stage's other inputs tied, each by its own tie cell of the library (a 1 is
    TIEHI: in 2PASCL a held logic 1 is the power clock's level, VPHI through a
    pMOS, not the DC VDD; a 0 is TIELO). The input (an ideal 0/1.2 V source,
    100 ps edges) changes where an evaluation phase starts. Returns
    ({stage: (all peaks right, first wrong peak time, level there)}, depth)."""
    all_cells = cdecl.load(a.sym)
    cell = next((c for c in all_cells if c["dir"] == cdir), None)
    if cell is None or len(cell["outputs"]) != 1 or pin not in cell["inputs"]:
        raise RuntimeError(f"{cdir}: not a one-output cell with input {pin}")
    out = cell["outputs"][0]
    tie, inv_at_0 = sensitizing_ties(cell, pin, out)
    ties = tie_cells(all_cells)
    pex = need(os.path.join(a.pex, cell["name"] + ".spice"))
    chain = [(pex, cell["name"])] * (stages + 1)
    for k, (p, name) in subst.items():
        if not 1 <= k <= stages:
            raise RuntimeError(f"--subst stage {k} is not one of the {stages} scored stages")
        chain[k - 1] = (need(p), name)
    conn, extra = {}, ""
    for p, v in tie.items():
        tname, tport = ties[v]
        tpex = need(os.path.join(a.pex, tname + ".spice"))
        extra += f".include {os.path.abspath(tpex)}\n"
        conn[p] = f"tie_{p.lower()}_{{i}}"
        for i in range(1, stages + 2):
            extra += tp.instance(f"tie{p.lower()}{i}", tpex, tname, {tport: f"tie_{p.lower()}_{i}", "VPHI": "vphi",
                                                                    "VPHIB": "vphib", "VSS": "vss", "VDD": "vdd"})
    deck, nodes, stop = tp.inv_chain_deck(None, corner, temp, DEPTH_FREQ, LOAD, step_scale=step_scale, reltol=reltol,
                                          cells=chain, bits=DEPTH_BITS, node_load=True, pins=(pin, out),
                                          tie=conn, extra=extra)
    name = tp.bench_name(f"depth {len(chain)}x{cell['name']}.{pin}" + (" subst" if subst else ""),
                         corner, temp, DEPTH_FREQ, LOAD, step_scale, reltol)
    w = tp.run_deck(deck, [f"v({n})" for n in nodes], name)
    tc = 0.5 / DEPTH_FREQ
    res = {}
    for s in range(1, stages + 1):
        good, first = True, None
        for k in range(len(DEPTH_SETTLE), len(DEPTH_BITS)):
            tpk = (k + 0.25) * tc
            x = tp.at(w, nodes[0], tpk) > 0.6
            if x != bool(DEPTH_BITS[k]):
                raise RuntimeError(f"input at {tpk * 1e9:.1f} ns is not the planned bit (bench error)")
            want = x
            for _ in range(s):
                want = (not want) if inv_at_0 else want
            v = tp.at(w, nodes[s], tpk)
            if not tp.level_ok(v, want):
                good = False
                first = first or (tpk, v, want)
        res[s] = (good, first)
    depth = 0
    while depth < stages and res[depth + 1][0]:
        depth += 1
    return res, depth, tie


def depth_one(args):
    a, cdir, pin, corner, temp, subst, step_scale, reltol = args
    n = DEPTH_START
    while True:
        res, depth, tie = depth_bench(a, cdir, pin, corner, temp, n, subst, step_scale, reltol)
        if depth < n or 2 * n > DEPTH_MAX:
            return res, depth, n, tie
        n *= 2


def depth_label(cdir, pin, tie, cells_by_dir):
    c = cells_by_dir[cdir]
    t = ", ".join(f"{p} tied {'high (TIEHI: VPHI)' if v else 'low (TIELO: VSS)'}" for p, v in tie.items())
    return f"{c['name']} chain via {pin}" + (f" ({t})" if t else "")


def cmd_depth(a):
    corners = a.corners.split(",")
    for k in corners:
        if k not in CORNER_NAMES:
            raise RuntimeError(f"unknown corner {k} (known: {', '.join(CORNER_NAMES)})")
    chains = [tuple(x.split(".")) for x in a.chains.split(",")] if a.chains else DEPTH_CHAINS
    subst = {}
    for s in a.subst or []:
        k, _, rest = s.partition("=")
        path, _, name = rest.rpartition(":")
        subst[int(k)] = (path, name)
    by_dir = {c["dir"]: c for c in cdecl.load(a.sym)}
    jobs = [(k, cdir, pin) for k in corners for cdir, pin in chains]
    args = [(a, cdir, pin, *CORNER_NAMES[k], subst, 1.0, None) for k, cdir, pin in jobs]
    if a.converge:
        args += [(a, cdir, pin, *CORNER_NAMES[k], subst, energy_report.FINE_STEP, energy_report.FINE_RELTOL)
                 for k, cdir, pin in jobs]
    with ThreadPoolExecutor(a.jobs) as ex:
        res = list(ex.map(depth_one, args))
    good, rows = True, []
    print(f"logic depth at {DEPTH_FREQ / 1e6:g} MHz, {LOAD * 1e15:g} fF + one gate input on every node"
          + (f"; stage(s) {', '.join(f'{k} = {n}' for k, (_, n) in sorted(subst.items()))} substituted" if subst else ""))
    for i, (k, cdir, pin) in enumerate(jobs):
        r, depth, n, tie = res[i]
        first = next((r[s][1] for s in range(1, n + 1) if not r[s][0]), None)
        wrong = (f"stage {depth + 1}: {first[1]:.3f} V at {first[0] * 1e9:.1f} ns, want {'high' if first[2] else 'low'}"
                 if depth < n else "none")
        row = f"| {k} | {depth_label(cdir, pin, tie, by_dir)} | **{depth}** | {n} | {wrong} |"
        rows.append(row)
        print(row)
        print(f"logic depth {k} {by_dir[cdir]['name']}.{pin}: {depth}" + (f" (all {n} simulated stages right)" if depth == n else ""))
        if depth < 1:
            print(f"  depth {depth} < 1: a stage does not even drive one loaded node")
            good = False
        if a.converge:
            dc = res[len(jobs) + i][1]
            conv = dc == depth
            print(f"  converged: step x{energy_report.FINE_STEP:g}, reltol {energy_report.FINE_RELTOL:g} gives "
                  f"depth {dc}: {'same' if conv else 'DIFFERENT'}")
            good &= conv
    if a.check:
        committed = {}
        for line in open(a.check):
            if line.startswith("| ") and not line.startswith("| corner"):
                c = parse_row(line)
                committed[(c[0], c[1])] = c[2]
        for row in rows:
            c = parse_row(row)
            old = committed.get((c[0], c[1]))
            ok = old == c[2]
            print(f"check {c[0]} {c[1]}: depth {c[2]}, committed {old}: {'reproduced' if ok else 'DIFFERS'}")
            good &= ok
    if a.out:
        lines = ["# Logic depth per evaluation phase", "",
                 f"Generated by `sim/cell_reports.py depth` (`make cell-reports`) on Magic-extracted netlists "
                 f"(sim/pex.py). At {DEPTH_FREQ / 1e6:g} MHz transition frequency (power clock at "
                 f"{2 * DEPTH_FREQ / 1e6:g} MHz), a chain of identical cells on the same split-level power clocks "
                 "(2PASCL is not a pipeline: every gate is static on them), every stage output loaded by "
                 f"{LOAD * 1e15:g} fF and the signal input of the next stage (one more stage than scored ends the "
                 "chain). The chain's input is an ideal 0/1.2 V source (100 ps edges) that changes where an "
                 "evaluation phase starts; its value per clock is 4 settling clocks, then twice the binary de Bruijn "
                 "order B(2,3) (a value held 1, 2 and 3 clocks after each change). **Depth** = the largest N such "
                 "that stages 1..N are all right, by the logic criterion of sim/twopascl.py (high >= "
                 f"{tp.V_HIGH_MIN} V, low <= {tp.V_LOW_MAX} V), at every evaluation peak after the settling clocks: "
                 "at the first peak after each input change (half a clock after it) and at every later peak while "
                 "the input holds. A NAND2's other input is tied to the value that lets the signal through (1), by "
                 "its own TIEHI per stage: in 2PASCL a held logic 1 is the power clock's level (TIEHI's output "
                 "follows VPHI, 0.6-1.2 V, through an always-on pMOS), not the DC VDD. Both NAND2 inputs are "
                 f"reported (A is next to Y, B next to the stack's inner node X). Chains start at {DEPTH_START} "
                 f"scored stages and double (up to {DEPTH_MAX}) while all are right. `make check-logic_depth_<corner>` "
                 "re-runs a corner and must reproduce it.", "",
                 "| corner | chain | depth | stages simulated | first wrong stage |", "|---|---|---|---|---|"] + rows
        tp.write_atomic(a.out, "\n".join(lines) + "\n")
        print(f"logic depth: wrote {a.out}")
    return 0 if good else 1


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("energy", help="reports/cell_energy.md (or --check a committed one)")
    p.add_argument("--pex", required=True)
    p.add_argument("--kit-pex", required=True, help="the kit cells extracted by sim/pex.py")
    p.add_argument("--out")
    p.add_argument("--check", help="re-run rows and compare them with this committed report")
    p.add_argument("--cells", help="comma-separated cell names (default: every combinational cell)")
    p.add_argument("--freqs", help="comma-separated transition frequencies in Hz (default 1, 10, 50, 100 MHz)")
    p = sub.add_parser("plots", help="the datasheets' energy plots (PNG, not committed)")
    p.add_argument("--pex", required=True)
    p.add_argument("--kit-pex", required=True, help="the kit cells extracted by sim/pex.py")
    p.add_argument("--img", required=True, help="folder for the PNG")
    p.add_argument("--cells", help="comma-separated cell names (default: every combinational cell)")
    p = sub.add_parser("depth", help="reports/logic_depth.md (or --check a committed one)")
    p.add_argument("--pex", required=True)
    p.add_argument("--out")
    p.add_argument("--check")
    p.add_argument("--corners", default=",".join(CORNER_NAMES))
    p.add_argument("--chains", help="comma-separated DIR.PIN (default " + ",".join(f"{d}.{q}" for d, q in DEPTH_CHAINS) + ")")
    p.add_argument("--subst", action="append", help="K=PEX:SUBCKT: stage K is SUBCKT from PEX (planted faults)")
    p.add_argument("--converge", action="store_true",
                   help=f"also re-run at step x{energy_report.FINE_STEP:g}, reltol {energy_report.FINE_RELTOL:g}: same depth")
    for p in sub.choices.values():
        p.add_argument("--sym", default=None, help="cell folders (default cells/)")
        p.add_argument("--jobs", type=int, default=jobs_default())
    a = ap.parse_args()
    try:
        sys.exit({"energy": cmd_energy, "depth": cmd_depth, "plots": cmd_plots}[a.cmd](a))
    except (RuntimeError, cdecl.CellError) as e:
        print(f"cell_reports: {e}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()

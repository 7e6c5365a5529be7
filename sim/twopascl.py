#!/usr/bin/env python3
"""2PASCL benches on extracted netlists (ngspice 45, the kit's models).

    sim/twopascl.py chain  --pex DIR --corner mos_tt --temp 27 [--freq 50e6] [--load 10e-15]
    sim/twopascl.py truth  --pex DIR --cell nand2_x1 --corner mos_ss --temp 27 [--freq 50e6] [--load 10e-15]
    sim/twopascl.py drive  --pex DIR --corner mos_ss --temp 27 [--stages INV_X1,INV_X1,INV_X2,INV_X4] [--loads 1e-13,2e-13,5e-13]
    sim/twopascl.py fmax   --pex DIR --corner mos_ss --temp 125 [--out FILE]
    sim/twopascl.py energy --pex DIR --out reports/energy.md [--plot build/sim/energy.png]
    sim/twopascl.py energy-converged --pex DIR [--coarse]

Every ngspice run goes through run_deck: a run that does not reach the end of
its analysis (an abort such as "timestep too small", a crash, a missing or
truncated wrdata file) raises SimError naming the deck (a copy is kept in
build/sim/failed/); its data are never read, interpolated or scored.

--pex DIR holds the extracted subcircuits (sim/pex.py): <CELL>.spice for
every cell with a function and, for the CMOS comparison, sg13g2_inv_1.spice.
`truth` checks any combinational cell from its declaration
(cells/<dir>/<dir>.toml: function per output, read by sim/cells.py).

Power clocks (Anuar et al., split-level sinusoids at Vdd = 1.2 V), with the
clock at twice the transition frequency f:
    VPHI  = 0.9 + 0.3 sin(2 pi 2f t)   (0.6 -> 1.2 V)
    VPHIB = 0.3 - 0.3 sin(2 pi 2f t)   (0.6 -> 0 V)
    VSS = 0 V, VDD = 1.2 V (DC).
At another corner supply (--vdd, set_vdd) every level scales with it:
VPHI = 3/4 + 1/4 sin, VPHIB = 1/4 - 1/4 sin of VDD, inputs 0/VDD, and the
logic criterion keeps its fractions (high >= 5/6 VDD, low <= 5/12 VDD).
With Tc = 1/(2f) the clock period, evaluation phases (VPHI rising) run from
(k - 1/4) Tc to (k + 1/4) Tc and peak at (k + 1/4) Tc. Inputs are 0/1.2 V
pulses whose edges sit at (k + 3/4) Tc, where an evaluation phase starts, so
each evaluation sees one input value; a signal may change once per clock
period.

Logic criterion (every 2PASCL output read here): at every evaluation peak
after two settling input periods, a high output is >= 1.0 V and a low output
<= 0.5 V, and the value is the logic function of the inputs of that
evaluation. The criterion is fixed; nothing here relaxes it.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

# The supply of a corner (set_vdd): the clocks swing VDD/2..VDD (VPHI) and
# VDD/2..0 (VPHIB), inputs 0..VDD, and the logic criterion scales with it
# (1.0 V and 0.5 V at the nominal 1.2 V).
VDD_NOMINAL = 1.2
VDD = VDD_NOMINAL
V_HIGH_MIN = 1.0
V_LOW_MAX = 0.5


def set_vdd(vdd):
    """Every deck and verdict of this process at supply vdd (a corner's
    voltage: 1.08 V slow, 1.32 V fast); the criterion keeps its fractions
    of the supply (high >= 5/6, low <= 5/12)."""
    global VDD, V_HIGH_MIN, V_LOW_MAX
    if not 0.9 <= vdd <= 1.5:
        fail(f"supply {vdd:g} V out of range (0.9..1.5 V for the 1.2 V devices)")
    VDD = vdd
    V_HIGH_MIN = round(1.0 / VDD_NOMINAL * vdd, 4)
    V_LOW_MAX = round(0.5 / VDD_NOMINAL * vdd, 4)
SETTLE_INPUT_PERIODS = 2
CHECK_INPUT_PERIODS = 4
CORNERS = [("mos_tt", 27), ("mos_ss", 125), ("mos_ss", 27)]
SUPPLIES = ["VPHI", "VPHIB", "VSS", "VDD"]


def fail(msg):
    print(f"twopascl: {msg}", file=sys.stderr)
    sys.exit(2)


# ---- running ngspice ----------------------------------------------------------

def spice_dir():
    """A scratch folder with the kit's .spiceinit (one solver thread: many
    decks run side by side)."""
    root = os.environ.get("PDK_ROOT") or fail("PDK_ROOT is not set")
    d = tempfile.mkdtemp(prefix="otadia-sim-")
    shutil.copy(os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), d)
    with open(os.path.join(d, ".spiceinit"), "a") as f:
        f.write("\nset num_threads=1\n")
    return d


class SimError(RuntimeError):
    """An ngspice run that did not reach the end of its analysis (an abort such
    as "timestep too small", a crash, a missing or truncated output file). Its
    data are never returned: the message names the deck, kept for a re-run."""


REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FAILED_DECKS = os.environ.get("OTADIA_SIM_FAILED", os.path.join(REPO, "build", "sim", "failed"))
ABORT_MARKS = ("timestep too small", "simulation(s) aborted", "doanalyses", "fatal", "segmentation fault",
               "core dumped", "no such vector")


def analysis_end(deck, name):
    """('tran', tstop) or ('dc', last sweep value) of the deck's one analysis."""
    found = []
    for line in deck.splitlines():
        f = line.split()
        if f and f[0].lower() == ".tran":
            found.append(("tran", spice_number(f[2])))
        elif f and f[0].lower() == ".dc":
            found.append(("dc", spice_number(f[3])))
    if len(found) != 1:
        raise SimError(f"ngspice deck '{name}' has {len(found)} .tran/.dc analyses (one expected)")
    return found[0]


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not m:
        raise SimError(f"cannot read the number {text!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def read_wrdata(path, vectors, end, deck_name):
    """The columns of a wrdata file (wr_singlescale, wr_vecnames) as arrays,
    checked whole: a header with the scale and every vector, every row
    complete and finite, the scale increasing and reaching the analysis end.
    Anything else raises SimError naming the deck."""
    def bad(why):
        raise SimError(f"ngspice deck '{deck_name}': {why}")
    if not os.path.exists(path):
        bad("no output file (the run stopped before its end)")
    with open(path) as f:
        text = f.read()
    lines = text.splitlines()
    if not lines:
        bad(f"{path} is empty")
    names = [vname(n.lower()) for n in lines[0].split()]
    want = [vname(v.lower()) for v in vectors]
    if len(names) != len(want) + 1 or names[1:] != want:
        bad(f"{path}: header {lines[0].split()} is not the scale and {vectors}")
    if not text.endswith("\n"):
        bad(f"{path}: truncated (its last line has no end)")
    rows = []
    for k, line in enumerate(lines[1:], start=2):
        f = line.split()
        if len(f) != len(names):
            bad(f"{path} line {k}: {len(f)} of {len(names)} columns (truncated output)")
        try:
            rows.append([float(x) for x in f])
        except ValueError:
            bad(f"{path} line {k}: not a number in {line!r}")
    if len(rows) < 2:
        bad(f"{path}: {len(rows)} data row(s)")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        bad(f"{path}: a value that is not finite")
    scale = data[:, 0]
    kind, stop = end
    if kind == "tran":
        if np.any(np.diff(scale) < 0):  # equal values: steps below wrdata's 9 digits
            bad(f"{path}: time goes backwards")
        if scale[-1] < stop * (1 - 1e-6):
            bad(f"the transient stopped at {scale[-1]:.6g} s of {stop:.6g} s")
    elif abs(scale[-1] - stop) > 1e-6 * max(1.0, abs(stop)):
        bad(f"the DC sweep stopped at {scale[-1]:.6g} of {stop:.6g}")
    w = {n: data[:, i] for i, n in enumerate(names)}
    w["time" if kind == "tran" else "sweep"] = scale
    return w


def keep_failed(deck_name, d):
    """Copy a failed run's deck and log to FAILED_DECKS; return the deck's path."""
    slug = re.sub(r"[^A-Za-z0-9_.-]+", "_", deck_name).strip("_") or "deck"
    os.makedirs(FAILED_DECKS, exist_ok=True)
    dst = os.path.join(FAILED_DECKS, f"{slug}.sp")
    shutil.copy(os.path.join(d, "deck.sp"), dst)
    if os.path.exists(os.path.join(d, "ngspice.log")):
        shutil.copy(os.path.join(d, "ngspice.log"), os.path.join(FAILED_DECKS, f"{slug}.log"))
    return dst


def run_ngspice(deck, vectors, d):
    """Run the deck in folder d (from spice_dir); return (wrdata path, the
    problems ngspice reported: exit code and abort messages). Nothing is read."""
    out = os.path.join(d, "out.txt")
    text = deck + (".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
                   f"wrdata {out} {' '.join(vectors)}\n.endc\n.end\n")
    with open(os.path.join(d, "deck.sp"), "w") as f:
        f.write(text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, env=env, capture_output=True, text=True)
    log = p.stdout + p.stderr
    with open(os.path.join(d, "ngspice.log"), "w") as f:
        f.write(log)
    problems = [l.strip() for l in log.splitlines() if any(m in l.lower() for m in ABORT_MARKS)]
    if p.returncode != 0:
        problems.insert(0, f"ngspice exit code {p.returncode}")
    return out, problems


def run_deck(deck, vectors, name):
    """Run one deck (one .tran or .dc); return {vector column: array} with
    'time' (or 'sweep'). A run that does not reach the end of its analysis
    raises SimError naming the deck (`name`) and where a copy of it is kept;
    its data are never returned."""
    d = spice_dir()
    try:
        end = analysis_end(deck, name)
        out, problems = run_ngspice(deck, vectors, d)
        try:
            w = read_wrdata(out, vectors, end, name)
        except SimError as e:
            problems.insert(0, str(e))
            w = None
        if problems:
            kept = keep_failed(name, d)
            raise SimError(f"ngspice deck '{name}' did not finish (kept as {kept}): " + "; ".join(problems[:6]))
        return w
    finally:
        shutil.rmtree(d, ignore_errors=True)


def vname(v):
    """wrdata column name of a vector expression: v(y1) -> vy1, i(vphi) -> ivphi."""
    return v.replace("(", "").replace(")", "").replace(".", "")


# ---- decks --------------------------------------------------------------------

def subckt_ports(path, name):
    for line in open(path):
        f = line.split()
        if len(f) > 1 and f[0].lower() == ".subckt" and f[1] == name:
            return f[2:]
    fail(f"{path}: no .subckt {name}")


def instance(inst, path, cell, conn):
    """An X card in the port order of the extracted subcircuit."""
    ports = subckt_ports(path, cell)
    missing = [p for p in ports if p not in conn]
    if missing:
        fail(f"{path}: {cell} port(s) {', '.join(missing)} not connected by the bench")
    return f"X{inst} " + " ".join(conn[p] for p in ports) + f" {cell}\n"


def header(corner, temp, includes, reltol=None):
    """reltol None keeps ngspice's default (1e-3); the convergence check tightens it."""
    s = f"* Otadia bench\n.lib cornerMOSlv.lib {corner}\n.temp {temp}\n.option method=gear\n"
    if reltol is not None:
        s += f".option reltol={reltol:g}\n"
    return s + "".join(f".include {os.path.abspath(p)}\n" for p in includes)


def clock_sources(f):
    fc = 2 * f
    q = VDD / 4
    return (f"VPHI vphi 0 SIN({3 * q:g} {q:g} {fc:.6g})\n"
            f"VPHIB vphib 0 SIN({q:g} {-q:g} {fc:.6g})\n"
            f"VVSS vss 0 0\nVVDD vdd 0 {VDD:g}\n")


def pulse(name, node, tc, period_clocks, high_clocks, edge=100e-12):
    """0/VDD pulse, first rising edge where the first evaluation starts."""
    return (f"{name} {node} 0 PULSE(0 {VDD:g} {0.75 * tc:.6g} {edge:.3g} {edge:.3g} "
            f"{high_clocks * tc - edge:.6g} {period_clocks * tc:.6g})\n")


STEP_PER_CLOCK, TMAX_PER_CLOCK = 400, 200


def tran(tc, input_period_clocks, periods, step_scale=1.0):
    """Print step Tc/400 and largest internal step Tc/200, both times
    step_scale (the convergence check runs 1/4)."""
    stop = periods * input_period_clocks * tc
    return (f".tran {tc / STEP_PER_CLOCK * step_scale:.4g} {stop:.6g} 0 "
            f"{tc / TMAX_PER_CLOCK * step_scale:.4g}\n", stop)


def inv_chain_deck(pex_inv, corner, temp, f, load, stages=4, step_scale=1.0, reltol=None, cells=None,
                   bits=None, node_load=False, pins=("A", "Y"), tie=None, extra=""):
    """stages x INV_X1 from pex_inv, or with cells = [(pex, name), ...] one
    inverter of each (in that order). By default `load` sits on the last node
    and the input toggles every clock; the logic-depth bench
    (sim/cell_reports.py) passes bits (the input's value per clock, as
    pwl_bits), node_load (`load` on every stage output), pins (the stage's
    signal input and output), tie ({port: node} for the stage's other inputs;
    "{i}" in a node is the stage's number, from 1) and extra deck lines (what
    drives those nodes)."""
    tc = 0.5 / f
    cells = cells or [(pex_inv, "INV_X1")] * stages
    stages = len(cells)
    nodes = ["in"] + [f"y{i}" for i in range(1, stages + 1)]
    d = header(corner, temp, sorted({p for p, _ in cells}), reltol) + clock_sources(f)
    d += pwl_bits("VIN", "in", bits, tc) if bits else pulse("VIN", "in", tc, 2, 1)
    d += extra
    for i, (pex, name) in enumerate(cells):
        ties = {p: n.format(i=i + 1) for p, n in (tie or {}).items()}
        d += instance(i + 1, pex, name, dict(ties, **{pins[0]: nodes[i], pins[1]: nodes[i + 1], "VPHI": "vphi",
                                                          "VPHIB": "vphib", "VSS": "vss", "VDD": "vdd"}))
    if node_load:
        d += "".join(f"CL{i} {n} 0 {load:.4g}\n" for i, n in enumerate(nodes[1:], start=1))
    else:
        d += f"CL {nodes[-1]} 0 {load:.4g}\n"
    if bits:
        stop = len(bits) * tc
        return d + (f".tran {tc / STEP_PER_CLOCK * step_scale:.4g} {stop:.6g} 0 "
                    f"{tc / TMAX_PER_CLOCK * step_scale:.4g}\n"), nodes, stop
    t, stop = tran(tc, 2, SETTLE_INPUT_PERIODS + CHECK_INPUT_PERIODS, step_scale)
    return d + t, nodes, stop


def kit_chain_deck(pex_kit, corner, temp, f, load, stages=4, step_scale=1.0, reltol=None):
    tc = 0.5 / f
    nodes = ["in"] + [f"y{i}" for i in range(1, stages + 1)]
    d = header(corner, temp, [pex_kit], reltol) + f"VVSS vss 0 0\nVVDD vdd 0 {VDD:g}\n" + pulse("VIN", "in", tc, 2, 1)
    for i in range(stages):
        d += instance(i + 1, pex_kit, "sg13g2_inv_1", {"A": nodes[i], "Y": nodes[i + 1], "VSS": "vss", "VDD": "vdd"})
    d += f"CL {nodes[-1]} 0 {load:.4g}\n"
    t, stop = tran(tc, 2, SETTLE_INPUT_PERIODS + CHECK_INPUT_PERIODS, step_scale)
    return d + t, nodes, stop


def de_bruijn_pairs(k):
    """A cyclic order of the symbols 0..k-1 (length k*k) in which every
    ordered pair (a, b), a == b included, follows once (de Bruijn B(k, 2))."""
    a, seq = [0] * 2 * k, []

    def db(t, p):
        if t > 2:
            if 2 % p == 0:
                seq.extend(a[1:p + 1])
        else:
            a[t] = a[t - p]
            db(t + 1, p)
            for j in range(a[t - p] + 1, k):
                a[t] = j
                db(t + 1, t)
    db(1, 1)
    return seq


TT_SETTLE_CLOCKS = 2 * SETTLE_INPUT_PERIODS  # two input periods of an input toggling every clock


def truth_table_order(n_inputs):
    """Input vectors (ints, bit i = input i), one per clock: TT_SETTLE_CLOCKS
    settling clocks (the cyclic tail of the order), then a de Bruijn order of
    the 2^n vectors closed on its first vector, so that every
    vector-to-vector transition (and every vector held) is evaluated."""
    seq = de_bruijn_pairs(2 ** n_inputs)
    tail = [seq[(len(seq) - TT_SETTLE_CLOCKS + i) % len(seq)] for i in range(TT_SETTLE_CLOCKS)]
    return tail + seq + [seq[0]]


def pwl_bits(name, node, bits, tc, edge=100e-12):
    """0/VDD source holding bits[k] over clock k; edges at (k + 3/4) Tc,
    where an evaluation phase starts."""
    pts = [(0.0, bits[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            te = (k - 0.25) * tc
            pts += [(te, bits[k - 1]), (te + edge, bits[k])]
    return f"{name} {node} 0 PWL(" + " ".join(f"{t:.6g} {VDD * b:g}" for t, b in pts) + ")\n"


def dut_sources(f, supplies, suffix="_D"):
    """Separate sources for the cell under test ({port: node}, named
    V<PORT><suffix>), with the waveforms of clock_sources, so that
    energy_meters can integrate the cell's own supplies apart from its input
    stages' (or, one suffix per instance, several instances in one deck)."""
    fc = 2 * f
    q = VDD / 4
    wave = {"VPHI": f"SIN({3 * q:g} {q:g} {fc:.6g})", "VPHIB": f"SIN({q:g} {-q:g} {fc:.6g})", "VSS": "0", "VDD": f"{VDD:g}"}
    return "".join(f"V{p}{suffix} {n} 0 {wave[p]}\n" for p, n in supplies.items())


def truth_table_deck(cell, pex_cell, pex_inv, corner, temp, f, load, pex_stages=None, reltol=None,
                     dut_supplies=None, load_inv=None):
    """Each input through its input stages (pex_stages: [(pex, name)], by
    default two extracted INV_X1) into the cell, `load` on each output (and,
    with the cell's load_inv, each output also into a further INV_X1, its
    output only on that INV's own capacitance: the next stage of a real
    adder). dut_supplies ({port: node}) puts the cell alone on its own
    sources (dut_sources: the energy report); load_inv overrides the cell's.
    The cell's ports are cell["inputs"] and cell["outputs"] (a kit cell
    passes its own port names). Returns (deck, vectors, order, stop)."""
    tc = 0.5 / f
    order = truth_table_order(len(cell["inputs"]))
    pex_stages = pex_stages or [(pex_inv, "INV_X1")] * 2
    load_inv = cell["load_inv"] if load_inv is None else load_inv
    sup = {"VPHI": "vphi", "VPHIB": "vphib", "VSS": "vss", "VDD": "vdd"}
    includes = {pex_cell} | {p for p, _ in pex_stages} | ({pex_inv} if load_inv else set())
    d = header(corner, temp, sorted(includes), reltol) + clock_sources(f)
    if dut_supplies:
        d += dut_sources(f, dut_supplies)
    conn = dict(sup, **(dut_supplies or {}))
    vecs = []
    n = len(pex_stages)
    for i, p in enumerate(cell["inputs"]):
        x = p.lower()
        d += pwl_bits(f"V{x}", f"{x}_0", [v >> i & 1 for v in order], tc)
        for k, (pex, name) in enumerate(pex_stages, start=1):
            d += instance(f"{x}{k}", pex, name, dict(sup, A=f"{x}_{k - 1}", Y=f"{x}_{k}"))
        conn[p] = f"{x}_{n}"
        vecs += [f"v({x}_0)", f"v({x}_{n})"]
    for o in cell["outputs"]:
        y = o.lower()
        conn[o] = f"y_{y}"
        d += f"CL{y} y_{y} 0 {load:.4g}\n"
        vecs.append(f"v(y_{y})")
        if load_inv:
            d += instance(f"{y}b", pex_inv, "INV_X1", dict(sup, A=f"y_{y}", Y=f"yb_{y}"))
            vecs.append(f"v(yb_{y})")
    d += instance("dut", pex_cell, cell["name"], conn)
    stop = len(order) * tc
    d += (f".tran {tc / STEP_PER_CLOCK:.4g} {stop:.6g} 0 {tc / TMAX_PER_CLOCK:.4g}\n")
    return d, vecs, order, stop


# ---- reading the waveforms --------------------------------------------------------

def at(w, node, t):
    return float(np.interp(t, w["time"], w[vname(f"v({node})")]))


def peaks(f, stop, settle_clocks):
    tc = 0.5 / f
    k = settle_clocks
    out = []
    while (k + 0.25) * tc < stop:
        out.append((k + 0.25) * tc)
        k += 1
    return out


def level_ok(v, want_high):
    return v >= V_HIGH_MIN if want_high else v <= V_LOW_MAX


def chain_verdict(w, nodes, f, stop):
    """Rows (t, input, [stage levels], ok) at each checked evaluation peak."""
    rows = []
    for tp in peaks(f, stop, 2 * SETTLE_INPUT_PERIODS):
        x = at(w, nodes[0], tp) > VDD / 2
        levels, ok = [], True
        for s, n in enumerate(nodes[1:], start=1):
            want = x if s % 2 == 0 else not x
            v = at(w, n, tp)
            levels.append(v)
            ok &= level_ok(v, want)
        rows.append((tp, x, levels, ok))
    return rows


def energy_meters(sources):
    """Deck lines that integrate, inside ngspice, the power -v*i that each
    source delivers: a behavioural current into 1 F, so that v(e_<source>) is
    the energy in J (zero at the operating point; the 1e15 ohm only gives the
    node a DC path). The simulator integrates it with the circuit's own method
    and steps, so the energy is consistent with the charge it moved; a
    trapezoid over the printed current samples misses the CMOS switching
    spikes by a few per cent. Returns (lines, vectors)."""
    lines, vecs = "", []
    for name, node in sources.items():
        m = f"e_{name.lower()}"
        lines += (f"BE{name} 0 {m} I = (time > 0) * (-v({node}) * i({name.lower()}))\n"
                  f"CE{name} {m} 0 1\nRE{name} {m} 0 1e15\n")
        vecs.append(f"v({m})")
    return lines, vecs


def metered_energies(w, t0, t1, sources):
    """Energy delivered by each source over [t0, t1] from its energy_meters node."""
    return {name: float(np.diff(np.interp([t0, t1], w["time"], w[vname(f"v(e_{name.lower()})")]))[0])
            for name in sources}


def energies(w, t0, t1, sources):
    """Energy delivered by each source over [t0, t1]: the trapezoid of -v*i
    over the printed samples (the Liberty energy attribute; the energy report
    uses energy_meters)."""
    m = (w["time"] >= t0) & (w["time"] <= t1)
    t = w["time"][m]
    e = {}
    for name, node in sources.items():
        p = -w[vname(f"v({node})")][m] * w[vname(f"i({name.lower()})")][m]
        e[name] = float(np.trapezoid(p, t))
    return e


# ---- commands ---------------------------------------------------------------------

def pex_file(a, cell):
    p = os.path.join(a.pex, cell + ".spice")
    if not os.path.exists(p):
        fail(f"{p}: no extracted netlist (run sim/pex.py)")
    return p


def bench_name(what, corner, temp, f, load, step_scale=1.0, reltol=None):
    s = f"{what} {corner} {temp:g}C {f / 1e6:g}MHz {load * 1e15:g}fF"
    if step_scale != 1.0:
        s += f" step_x{step_scale:g}"
    if reltol is not None:
        s += f" reltol_{reltol:g}"
    return s


def simulate_chain(pex_inv, corner, temp, f, load, stages=4, step_scale=1.0, reltol=None, meter=None, cells=None):
    """meter: {source: node} to integrate with energy_meters (the energy report);
    cells: [(pex, name), ...] in place of stages x INV_X1."""
    deck, nodes, stop = inv_chain_deck(pex_inv, corner, temp, f, load, stages, step_scale, reltol, cells)
    what = f"chain {stages}xINV_X1" if not cells else "chain " + "-".join(n for _, n in cells)
    vecs = [f"v({n})" for n in nodes] + ["v(vphi)", "v(vphib)", "v(vss)", "v(vdd)",
                                         "i(vphi)", "i(vphib)", "i(vvss)", "i(vvdd)", "i(vin)"]
    if meter:
        lines, mv = energy_meters(meter)
        deck, vecs = deck + lines, vecs + mv
    w = run_deck(deck, vecs, bench_name(what, corner, temp, f, load, step_scale, reltol))
    return w, chain_verdict(w, nodes, f, stop), stop


def cmd_chain(a):
    _, rows, _ = simulate_chain(pex_file(a, "INV_X1"), a.corner, a.temp, a.freq, a.load)
    print(f"4 x INV_X1 (extracted), {a.corner} {a.temp} C, {a.freq / 1e6:g} MHz transition, "
          f"{a.load * 1e15:g} fF: levels at evaluation peaks (high >= {V_HIGH_MIN} V, low <= {V_LOW_MAX} V)")
    print("  t/ns    in   " + "  ".join(f"   Y{i}" for i in range(1, 5)) + "  logic")
    for tp, x, lv, ok in rows:
        print(f"  {tp * 1e9:6.1f}   {int(x)}   " + "  ".join(f"{v:5.3f}" for v in lv) + ("  ok" if ok else "  WRONG"))
    good = all(r[3] for r in rows)
    print(f"chain {a.corner} {a.temp}C{vdd_tag()} {a.freq / 1e6:g} MHz: {'right logic' if good else 'WRONG logic'}")
    return 0 if good else 1


def truth_rows(w, cell, order, f, n_st, out_port=None, load_inv=None):
    """Score a truth_table_deck run by the logic criterion: per evaluated
    clock k, (peak time, k, {input: bool}, [input level after its stages],
    [(output, level, wanted, level after the further INV or None)], ok).
    out_port maps the cell's output to the simulated cell's port (a kit cell's
    own name); a planned input that is not where the deck put it is a bench
    error (SimError)."""
    import cells as cdecl
    out_port = out_port or {}
    load_inv = cell["load_inv"] if load_inv is None else load_inv
    tc = 0.5 / f
    rows = []
    for k in range(TT_SETTLE_CLOCKS, len(order)):
        tpk = (k + 0.25) * tc
        vec = {p: bool(order[k] >> i & 1) for i, p in enumerate(cell["inputs"])}
        ok, ins_v, outs_v = True, [], []
        for p in cell["inputs"]:
            x = p.lower()
            if (at(w, f"{x}_0", tpk) > VDD / 2) != vec[p]:
                raise SimError(f"input {p} at {tpk * 1e9:.1f} ns is not the planned vector (bench error)")
            v2 = at(w, f"{x}_{n_st}", tpk)
            ok &= level_ok(v2, vec[p])
            ins_v.append(v2)
        for o in cell["outputs"]:
            want = cdecl.evaluate(cell["functions"][o], vec)
            node = out_port.get(o, o).lower()
            v = at(w, f"y_{node}", tpk)
            ok &= level_ok(v, want)
            vb = None
            if load_inv:
                vb = at(w, f"yb_{node}", tpk)
                ok &= level_ok(vb, not want)
            outs_v.append((o, v, want, vb))
        rows.append((tpk, k, vec, ins_v, outs_v, ok))
    return rows


def cmd_truth(a):
    """The full truth table of a combinational cell (declared in
    cells/<dir>/<dir>.toml), every vector-to-vector transition, by the logic
    criterion at every evaluation peak after the settling clocks; the
    inputs after their two INV_X1 must be right too."""
    import cells as cdecl
    try:
        cell = next((c for c in cdecl.load(a.sym) if c["dir"] == a.cell), None)
    except cdecl.CellError as e:
        fail(str(e))
    if cell is None or not cell["functions"] or not cell["inputs"]:
        fail(f"{a.cell}: not a combinational cell with inputs in {a.sym}")
    stages = [(pex_file(a, s), s) for s in cell["input_stages"]]
    deck, vecs, order, stop = truth_table_deck(cell, pex_file(a, cell["name"]), pex_file(a, "INV_X1"),
                                               a.corner, a.temp, a.freq, a.load, stages)
    n_st = len(stages)
    w = run_deck(deck, vecs, bench_name(f"truth {cell['name']}", a.corner, a.temp, a.freq, a.load))
    ins, outs = cell["inputs"], cell["outputs"]
    print(f"{cell['name']} (extracted; each input through {', '.join(cell['input_stages'])}" + (", each output into a further INV_X1" if cell["load_inv"] else "")
          + f"), {a.corner} {a.temp} C, {a.freq / 1e6:g} MHz, {a.load * 1e15:g} fF on each output; "
          f"{len(order) - TT_SETTLE_CLOCKS} evaluations after {TT_SETTLE_CLOCKS} settling clocks "
          f"(high >= {V_HIGH_MIN} V, low <= {V_LOW_MAX} V)")
    head = "  t/ns   " + " ".join(ins) + "   " + " ".join(f"{p + chr(39):>5}" for p in ins) + "  " + \
        "  ".join(f"{o:>5} want" + (f"  {o}b   " if cell["load_inv"] else "") for o in outs) + "  logic"
    print(head)
    good, seen, pairs = True, set(), set()
    for tpk, k, vec, ins_v, outs_v, ok in truth_rows(w, cell, order, a.freq, n_st):
        row = f"  {tpk * 1e9:6.1f}   " + " ".join(str(int(vec[p])) for p in ins) + "   "
        row += "".join(f"{v2:5.3f} " for v2 in ins_v)
        for o, v, want, vb in outs_v:
            row += f" {v:5.3f}  {int(want)}  "
            if vb is not None:
                row += f"{vb:5.3f} "
        seen.add(order[k])
        pairs.add((order[k - 1], order[k]))
        good &= ok
        print(row + ("  ok" if ok else "  WRONG"))
    n = 2 ** len(ins)
    if len(seen) != n or len(pairs) != n * n:
        print(f"only {len(seen)} of {n} vectors and {len(pairs)} of {n * n} transitions were evaluated")
        good = False
    print(f"truth table {cell['name']} {a.corner} {a.temp:g}C {a.freq / 1e6:g} MHz: {len(seen)} vectors, "
          f"{len(pairs)} transitions: {'right logic' if good else 'WRONG logic'}")
    return 0 if good else 1


DRIVE_LOADS = [0.1e-12, 0.2e-12, 0.5e-12]


def drive_one(args):
    cells, corner, temp, f, load = args
    return simulate_chain(None, corner, temp, f, load, cells=cells)[1]


def cmd_drive(a):
    """An inverter chain of the named cells (default INV_X1, INV_X1, INV_X2,
    INV_X4) with each of --loads on its last stage: every stage right at
    every evaluation peak, at every load."""
    names = a.stages.split(",")
    cells = [(pex_file(a, n), n) for n in names]
    loads = [float(x) for x in a.loads.split(",")]
    with ThreadPoolExecutor(a.jobs) as ex:
        res = list(ex.map(drive_one, [(cells, a.corner, a.temp, a.freq, l) for l in loads]))
    good = True
    for load, rows in zip(loads, res):
        print(f"{' -> '.join(names)} (extracted), {a.corner} {a.temp:g} C, {a.freq / 1e6:g} MHz, "
              f"{load * 1e12:g} pF on {names[-1]}: levels at evaluation peaks (high >= {V_HIGH_MIN} V, low <= {V_LOW_MAX} V)")
        print("  t/ns    in   " + "  ".join(f"   Y{i}" for i in range(1, len(names) + 1)) + "  logic")
        for tp_, x, lv, ok in rows:
            print(f"  {tp_ * 1e9:6.1f}   {int(x)}   " + "  ".join(f"{v:5.3f}" for v in lv) + ("  ok" if ok else "  WRONG"))
        ok = all(r[3] for r in rows)
        good &= ok
        print(f"drive {a.corner} {a.temp:g}C {load * 1e12:g} pF: {'right logic' if ok else 'WRONG logic'}")
    return 0 if good else 1


def chain_ok(args):
    """Right logic at one step; a run that does not finish is an error (SimError), never a verdict."""
    pex_inv, corner, temp, f = args
    return all(r[3] for r in simulate_chain(pex_inv, corner, temp, f, 10e-15)[1])


def fmax_scan(pex_inv, corner, temp, step, fstop, jobs):
    """(fmax, first wrong step or None): every step of `step` Hz from `step`
    on is right up to fmax. Steps run `jobs` at a time, and the scan stops
    after the batch holding the first wrong step."""
    freqs = [step * k for k in range(1, int(round(fstop / step)) + 1)]
    best = 0.0
    with ThreadPoolExecutor(jobs) as ex:
        for i in range(0, len(freqs), jobs):
            batch = freqs[i:i + jobs]
            for f, good in zip(batch, ex.map(chain_ok, [(pex_inv, corner, temp, f) for f in batch])):
                if not good:
                    return best, f
                best = f
    return best, None


def cmd_fmax(a):
    """Highest transition frequency (5 MHz steps) up to which every step has
    the right logic."""
    best, wrong = fmax_scan(pex_file(a, "INV_X1"), a.corner, a.temp, 5e6, a.fstop, a.jobs)
    line = (f"fmax {a.corner} {a.temp}C{vdd_tag()}: {best / 1e6:g} MHz (first wrong step: "
            + (f"{wrong / 1e6:g} MHz)" if wrong else f"none up to {a.fstop / 1e6:g} MHz)"))
    print(line)
    if a.out:
        write_atomic(a.out, line + "\n")
    return 0


def vdd_tag():
    """' 1.08V' at a supply other than the nominal 1.2 V (nominal lines read as before)."""
    return "" if VDD == VDD_NOMINAL else f" {VDD:g}V"


def write_atomic(path, text):
    os.makedirs(os.path.dirname(os.path.abspath(path)) or ".", exist_ok=True)
    with open(path + ".tmp", "w") as f:
        f.write(text)
    os.replace(path + ".tmp", path)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    for name in ("chain", "truth", "fmax", "drive"):
        p = sub.add_parser(name)
        p.add_argument("--pex", required=True)
        if name == "drive":
            p.add_argument("--stages", default="INV_X1,INV_X1,INV_X2,INV_X4")
            p.add_argument("--loads", default=",".join(f"{x:g}" for x in DRIVE_LOADS))
        if name == "truth":
            p.add_argument("--cell", required=True, help="the cell's folder name under --sym (e.g. nand2_x1)")
            p.add_argument("--sym", default=os.path.join(REPO, "cells"))
        p.add_argument("--corner", default="mos_tt", choices=["mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"])
        p.add_argument("--temp", type=float, default=27)
        p.add_argument("--vdd", type=float, default=VDD_NOMINAL, help="the corner's supply (V): clocks and inputs scale with it")
        p.add_argument("--freq", type=float, default=50e6)
        p.add_argument("--load", type=float, default=10e-15)
        p.add_argument("--fstop", type=float, default=200e6)
        p.add_argument("--jobs", type=int, default=int(os.environ.get("OTADIA_SIM_JOBS", len(os.sched_getaffinity(0)))))
        p.add_argument("--out")
    import energy_report  # noqa: E402  (the energy command lives beside this file)
    energy_report.add_parser(sub)
    energy_report.add_converged_parser(sub)
    a = ap.parse_args()
    if a.cmd not in ("energy", "energy-converged") and not (0 < a.freq <= 1e9 and 0 < a.load <= 1e-11):
        fail(f"frequency {a.freq:g} Hz or load {a.load:g} F out of range (0..1 GHz, 0..10 pF)")
    set_vdd(getattr(a, "vdd", VDD_NOMINAL))  # the energy report stays at 1.2 V
    cmd = {"chain": cmd_chain, "truth": cmd_truth, "drive": cmd_drive, "fmax": cmd_fmax, "energy": energy_report.run,
           "energy-converged": energy_report.run_converged}[a.cmd]
    try:
        sys.exit(cmd(a))
    except RuntimeError as e:
        fail(str(e))


if __name__ == "__main__":
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    main()

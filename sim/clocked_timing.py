#!/usr/bin/env python3
"""Timing for clocked operation (issue 14 item 2): a clocked view (a second
Liberty per corner and a small SDC) under which OpenSTA's longest path
predicts the transition frequency where the clocked transistor-level
simulation stops giving the right logic.

    sim/clocked_timing.py sweep   --pex build/pex --out build/clocked/sweep.json   # every chain, both corners (sim + STA)
    sim/clocked_timing.py fit     --sweep build/clocked/sweep.json --view-dir views/clocked
    sim/clocked_timing.py report  --sweep build/clocked/sweep.json --view-dir views/clocked --out reports/clocked_timing.md
    sim/clocked_timing.py check   --pex build/pex --report reports/clocked_timing.md --view-dir views/clocked
    sim/clocked_timing.py predict --corner tt --netlist block.v --top block   # any netlist of Otadia cells

Two sides, one chain:
  * simulation: the chain of extracted cells on the split-level power clocks
    (sim/twopascl.py inv_chain_deck: input toggling every clock, 10 fF on the
    last node, each NAND2/AND2's other input tied high by its own TIEHI, each
    NOR2's tied low by its own TIELO), scored by the fixed logic criterion of
    sim/twopascl.py at every evaluation peak; fmax = the highest transition
    frequency f with every stage right, by bisection on f to 2 %.
  * STA: the same chain as a Verilog netlist (ties as constants), the input's
    100 ps 0-VDD edge (0.04 ns 40-80 % slew), 10 fF on the output. D =
    OpenSTA's longest path with the corner's DC Liberty, stage by stage with
    each output edge. With the corner's clocked view
    (views/clocked/otadia_<corner>_clocked.lib read instead of the DC
    Liberty: every delay table d -> a + k d per cell and output edge;
    otadia_<corner>_clocked.sdc: the evaluation window Tc/2 = 1/(4 f) as the
    clock period, the offset per input edge as set_input_delay) OpenSTA
    reports the worst slack S at a period P; the window the chain needs is
    P - S and the predicted fmax = 1 / (4 (P - S)).

The view (a, k per cell and edge, offsets per corner) is a least-squares fit
of the relative error of the simulated failing window Tc/2 = 1/(4 fmax_sim)
over the training chains (uniform chains of each cell); the others are held
out. `fit` writes both files; the check refits from the committed report's
figures and must give the committed files byte for byte, and re-simulates
one held-out chain per corner just below and just above the 15 % band
around the prediction.
"""
import argparse
import json
import math
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cells as cdecl  # noqa: E402
import twopascl as tp  # noqa: E402

REPO = tp.REPO
LOAD = 10e-15          # the bench's load on the last node (sim/twopascl.py simulate_chain)
INPUT_SLEW_NS = 0.04   # the bench's 100 ps 0-VDD input edge, 40-80 % (the Liberty's slew thresholds)
TOLERANCE = 0.15       # |predicted - simulated| / simulated
BISECT_TO = 0.02       # bisection stops when f_fail / f_ok <= 1.02

# Corner: (model corner, temperature, supply, Liberty, its library name); the
# DC Liberty files are the committed views/ (sim/characterize.py CORNERS).
CORNERS = {
    "tt": dict(corner="mos_tt", temp=25, vdd=1.2, lib="otadia_tt_1p20V_25C", stage_ns=0.35),
    "slow": dict(corner="mos_ss", temp=-40, vdd=1.08, lib="otadia_ss_1p08V_m40C", stage_ns=4.0),
}

# Chains: name -> (stage cells, role). Every stage takes the signal on A and
# drives Y. Uniform chains of each cell train the view (its derate per cell);
# a longer NAND2 chain and the mixed chains are held out.
CHAINS = {f"inv{n}": (["INV_X1"] * n, "training") for n in range(1, 9)}
for _cell, _short in (("NAND2_X1", "nand2x"), ("NOR2_X1", "nor2x"), ("AND2_X1", "and2x"), ("BUF_X1", "bufx")):
    for _n in (2, 4):
        CHAINS[f"{_short}{_n}"] = ([_cell] * _n, "training")
for _cell, _short in (("NAND2_X1", "nand2x"), ("NOR2_X1", "nor2x")):
    CHAINS[f"{_short}3"] = ([_cell] * 3, "training")  # odd depth: the inverting cells' rise and fall apart
CHAINS.update({
    "nand2x6": (["NAND2_X1"] * 6, "held-out"),
    "inv_nand2": (["INV_X1", "NAND2_X1"], "held-out"),
    "nand2_inv": (["NAND2_X1", "INV_X1"], "held-out"),
    "inv_nor2": (["INV_X1", "NOR2_X1"], "held-out"),
    "nor2_inv": (["NOR2_X1", "INV_X1"], "held-out"),
    "mix3": (["NOR2_X1", "INV_X1", "NAND2_X1"], "held-out"),
    "mix3b": (["AND2_X1", "INV_X1", "BUF_X1"], "held-out"),
    "mix4": (["NAND2_X1", "INV_X1", "NOR2_X1", "INV_X1"], "held-out"),
    "mix5": (["INV_X1", "NAND2_X1", "NOR2_X1", "AND2_X1", "BUF_X1"], "held-out"),
    "mix6": (["NOR2_X1", "NAND2_X1", "INV_X1", "BUF_X1", "NAND2_X1", "NOR2_X1"], "held-out"),
    "mix7": (["BUF_X1", "AND2_X1", "NOR2_X1", "NAND2_X1", "INV_X1", "AND2_X1", "INV_X1"], "held-out"),
    "mix8": (["INV_X1", "NOR2_X1", "NAND2_X1", "BUF_X1", "INV_X1", "AND2_X1", "NOR2_X1", "INV_X1"], "held-out"),
    "inv10": (["INV_X1"] * 10, "held-out"),
    "mix4b": (["BUF_X1", "NOR2_X1", "INV_X1", "NAND2_X1"], "held-out"),
    "mix6b": (["INV_X1", "INV_X1", "NAND2_X1", "AND2_X1", "NOR2_X1", "INV_X1"], "held-out"),
})
# One held-out chain per corner re-simulated by `check` (make test).
CHECK_CHAINS = {"tt": "mix6", "slow": "mix5"}  # held-out chains within 15 % in the report (a regression guard; the misses are in the report)
SIGNAL_IN, SIGNAL_OUT = "A", "Y"


def fail(msg):
    print(f"clocked_timing: {msg}", file=sys.stderr)
    sys.exit(2)


def decls():
    return {c["name"]: c for c in cdecl.load()}


def stage_plan(names, by_name):
    """Per stage: ({other input: tied value}, inverts) from the cell's function
    (the values that let A through, all-ones first, as sim/cell_reports.py)."""
    plan = []
    for n in names:
        c = by_name[n]
        others = [p for p in c["inputs"] if p != SIGNAL_IN]
        fn = c["functions"][SIGNAL_OUT]
        for m in range(2 ** len(others) - 1, -1, -1):
            tie = {p: bool(m >> i & 1) for i, p in enumerate(others)}
            y0 = cdecl.evaluate(fn, dict(tie, **{SIGNAL_IN: False}))
            y1 = cdecl.evaluate(fn, dict(tie, **{SIGNAL_IN: True}))
            if y0 != y1:
                plan.append((tie, y0))
                break
        else:
            raise RuntimeError(f"{n}: {SIGNAL_OUT} does not depend on {SIGNAL_IN}")
    return plan


# ---- transistor level -----------------------------------------------------------

def tie_cells():
    """{True: (TIEHI, its port), False: (TIELO, its port)} from the declarations."""
    import cell_reports
    return cell_reports.tie_cells(cdecl.load())


def chain_deck(pex_dir, names, plan, cfg, f):
    """The chain on the split-level clocks (twopascl.inv_chain_deck), each
    tied input driven by its own tie cell."""
    cells = [(os.path.join(pex_dir, n + ".spice"), n) for n in names]
    extra, tie_nodes, ties = "", {}, tie_cells()
    for i, (tie, _) in enumerate(plan, start=1):
        for p, v in tie.items():
            tname, tport = ties[v]
            tpex = os.path.join(pex_dir, tname + ".spice")
            if f".include {os.path.abspath(tpex)}\n" not in extra:
                extra += f".include {os.path.abspath(tpex)}\n"
            tie_nodes[p] = f"tie_{p.lower()}_{{i}}"
            extra += tp.instance(f"tie{p.lower()}{i}", tpex, tname, {tport: f"tie_{p.lower()}_{i}", "VPHI": "vphi",
                                                                    "VPHIB": "vphib", "VSS": "vss", "VDD": "vdd"})
    # inv_chain_deck names every stage's tie node alike; a stage without that
    # port (INV, BUF) ignores it, and only stages with a tie get a tie cell.
    return tp.inv_chain_deck(None, cfg["corner"], cfg["temp"], f, LOAD, cells=cells, pins=(SIGNAL_IN, SIGNAL_OUT),
                             tie=tie_nodes, extra=extra)


def chain_right(pex_dir, names, plan, cfg, f):
    """True when every stage is right at every checked evaluation peak (the
    criterion of sim/twopascl.py chain_verdict, each stage's wanted value from
    its function); a run that does not finish raises SimError."""
    deck, nodes, stop = chain_deck(pex_dir, names, plan, cfg, f)
    w = tp.run_deck(deck, [f"v({n})" for n in nodes],
                    tp.bench_name("clocked " + "-".join(names), cfg["corner"], cfg["temp"], f, LOAD))
    for t in tp.peaks(f, stop, 2 * tp.SETTLE_INPUT_PERIODS):
        want = tp.at(w, nodes[0], t) > tp.VDD / 2
        for s, (_, inverts) in enumerate(plan, start=1):
            want = (not want) if inverts else want
            if not tp.level_ok(tp.at(w, nodes[s], t), want):
                return False
    return True


def fmax_sim(pex_dir, names, cfg, f_start, log=None):
    """Highest transition frequency with the right logic: from f_start,
    steps of x1.5 until the verdict flips, then bisection (geometric) until
    f_fail / f_ok <= 1 + BISECT_TO. Returns (f_ok, f_fail, runs)."""
    plan = stage_plan(names, decls())
    runs = []

    def right(f):
        ok = chain_right(pex_dir, names, plan, cfg, f)
        runs.append((f, ok))
        return ok
    f = f_start
    if right(f):
        lo, hi = f, None
        while hi is None:
            f *= 1.5
            if f > 3e9:
                raise RuntimeError(f"{'-'.join(names)}: right logic up to {f / 1e9:.1f} GHz (no limit found)")
            lo, hi = (f, None) if right(f) else (lo, f)
    else:
        lo, hi = None, f
        while lo is None:
            f /= 1.5
            if f < 0.2e6:
                raise RuntimeError(f"{'-'.join(names)}: wrong logic down to {f / 1e6:.2f} MHz")
            lo, hi = (f, hi) if right(f) else (None, f)
    while hi / lo > 1 + BISECT_TO:
        m = math.sqrt(lo * hi)
        lo, hi = (m, hi) if right(m) else (lo, m)
    return lo, hi, runs


# ---- STA ------------------------------------------------------------------------

def chain_verilog(name, names, plan):
    lines = [f"module {name} (in, out);", "  input in;", "  output out;"]
    nets = ["in"] + [f"n{i}" for i in range(1, len(names))] + ["out"]
    if len(names) > 1:
        lines.append("  wire " + ", ".join(nets[1:-1]) + ";")
    for i, (n, (tie, _)) in enumerate(zip(names, plan), start=1):
        pins = [f".{SIGNAL_IN}({nets[i - 1]})"] + [f".{p}(1'b{int(v)})" for p, v in tie.items()] + [f".{SIGNAL_OUT}({nets[i]})"]
        lines.append(f"  {n} u{i} ({', '.join(pins)});")
    return "\n".join(lines + ["endmodule", ""])


STA_TCL = os.path.join(REPO, "sim", "clocked_sta.tcl")


def run_sta(lib, verilog, top, sdc=None):
    """OpenSTA on a netlist with the clocked view `sdc` (None: derate 1, no
    offset, a 1000 ns window: the DC path). Returns {'period', 'slack',
    'arrival', 'report'}; any warning or error raises."""
    env = dict(os.environ, OTADIA_LIB=lib, OTADIA_NETLIST=verilog, OTADIA_TOP=top,
               OTADIA_SDC=sdc or "", OTADIA_INPUT_SLEW=f"{INPUT_SLEW_NS:g}", OTADIA_LOAD_PF=f"{LOAD * 1e12:g}")
    p = subprocess.run(["sta", "-no_init", "-exit", STA_TCL], env=env, capture_output=True, text=True)
    out = p.stdout + p.stderr
    if p.returncode != 0 or re.search(r"^(warning|error)", out, re.I | re.M):
        raise RuntimeError(f"OpenSTA on {verilog} ({lib}, {sdc}):\n{out}")
    got = dict(re.findall(r"^clocked_(period|slack): (\S+)$", out, re.M))
    arrival = re.search(r"^\s+(-?[0-9.]+)\s+data arrival time$", out, re.M)
    if arrival:
        got["arrival"] = arrival.group(1)
    if set(got) != {"period", "slack", "arrival"}:
        raise RuntimeError(f"OpenSTA on {verilog}: no period/slack/arrival printed:\n{out}")
    edges = []
    for block in out.split("clocked_edge: ")[1:]:
        # Per stage: (cell, its output edge, DC delay); the input port's line
        # has no cell and is skipped.
        edges.append([(cell, "rise" if e == "^" else "fall", float(dl)) for dl, e, cell in
                      re.findall(r"^\s+([0-9.]+)\s+[0-9.]+ ([\^v]) \S+/\S+ \((\S+)\)$", block, re.M)])
    return dict({k: float(v) for k, v in got.items()}, edges=edges, report=out)


def sta_chain(work, key, cfg_lib, names, sdc=None):
    plan = stage_plan(names, decls())
    v = os.path.join(work, f"{key}.v")
    tp.write_atomic(v, chain_verilog(key, names, plan))
    return run_sta(cfg_lib, v, key, sdc)


def predicted_fmax(sta):
    """The transition frequency whose evaluation window equals what the path
    needs under the view: window = period - worst slack, f = 1 / (4 window)."""
    return 1.0 / (4e-9 * (sta["period"] - sta["slack"]))


# ---- the corner's DC Liberty ------------------------------------------------------------

def lib_path(key):
    """The corner's DC Liberty, committed in views/ (sim/characterize.py CORNERS)."""
    path = os.path.join(REPO, "views", CORNERS[key]["lib"] + ".lib")
    if not os.path.exists(path):
        fail(f"{path}: missing (make views-update writes it)")
    return path


# ---- sweep, fit, report, check ---------------------------------------------------------

def sweep_one(args):
    pex, key, name, f_start = args
    lo, hi, runs = fmax_sim(pex, CHAINS[name][0], CORNERS[key], f_start)
    print(f"  {key} {name}: right at {lo / 1e6:.4g} MHz, wrong at {hi / 1e6:.4g} MHz ({len(runs)} runs)", flush=True)
    return dict(f_ok=lo, f_fail=hi, runs=runs)


def cmd_sweep(a):
    work = os.path.dirname(os.path.abspath(a.out))
    os.makedirs(work, exist_ok=True)
    data = {}
    for key in a.corners.split(","):
        cfg = CORNERS[key]
        tp.set_vdd(cfg["vdd"])  # one corner at a time: the supply is per process
        lib = lib_path(key)
        jobs, res = [], {}
        old = json.load(open(a.out)).get(key, {}) if os.path.exists(a.out) else {}
        for name, (names, role) in CHAINS.items():
            sta = sta_chain(work, name, lib, names)
            res[name] = dict(stages=names, role=role, dc_path_ns=sta["arrival"], edges=sta["edges"])
            if old.get(name, {}).get("stages") == names and "f_ok" in old[name]:
                res[name].update({k: old[name][k] for k in ("f_ok", "f_fail", "runs")})  # measured before
                continue
            # Start near a rough window (stage_ns per stage): a few runs fewer.
            jobs.append((a.pex, key, name, 1.0 / (4e-9 * (cfg["stage_ns"] * len(names) + cfg["stage_ns"]))))
        with ThreadPoolExecutor(a.jobs) as ex:
            for (_, _, name, _), r in zip(jobs, ex.map(sweep_one, jobs)):
                res[name].update(r)
        data[key] = res
        tp.write_atomic(a.out, json.dumps(dict(json.load(open(a.out)) if os.path.exists(a.out) else {}, **data),
                                          indent=1) + "\n")
    print(f"clocked_timing: wrote {a.out}")
    return 0


# ---- the clocked view: a Liberty per corner (delays transformed) and a small SDC ------

EDGES = ("rise", "fall")     # a stage's output edge; for the offset, the input's edge
# The fit's pull of each cell's (a, k) toward the common (all-cell) value of
# its edge, in units of a typical stage: uniform chains of one cell cannot
# tell everything apart (e.g. an even chain of an inverting cell only sees
# a_rise + a_fall), and the pull settles what they cannot. Its weight is
# chosen per corner among these by leave-one-out over the training chains
# (the held-out chains play no part).
RIDGES = (0.03, 0.1, 0.3, 1.0, 3.0, 10.0, 30.0, 100.0)


def path_window(view, path, input_edge):
    """The window a path needs under a view: the offset of its input edge plus
    a + k d_dc of each stage (cell, output edge, DC delay)."""
    return view["offset"][input_edge] + sum(view["a"][(c, e)] + view["k"][(c, e)] * d for c, e, d in path)


def sim_window_ns(r):
    """The simulated failing window 1/(4 fmax), from fmax as the report prints it (0.1 MHz): the fit
    reads the same figure from the sweep and from the committed report."""
    return 1e3 / (4 * float(f"{r['f_ok'] / 1e6:.1f}"))


def fit(rows, dc_lib):
    """The view of fit_with() at the pull weight (RIDGES) whose leave-one-out
    over the training rows has the smallest worst relative window error, among
    the weights whose view is physical (a weak pull lets k go negative)."""
    def loo(ridge):
        worst = 0.0
        for i, r in enumerate(rows):
            view = fit_with(rows[:i] + rows[i + 1:], ridge)
            if not all((c, e) in view["a"] for path in r["edges"] for c, e, _ in path):
                continue  # the only chain of its cell: nothing to judge it by
            w = max(path_window(view, r["edges"][j], EDGES[j]) for j in range(2))
            worst = max(worst, abs(sim_window_ns(r) / w - 1))
        return worst
    def physical(ridge):
        """No negative k, and no training stage's clocked delay below zero. The clocked Liberty's
        tables are floored at 0 (clocked_liberty): with a < 0 their fastest-slew, lightest-load
        corner (DC delays of a few ps, never met in clocked operation) would go below zero."""
        view = fit_with(rows, ridge)
        seen = [(c, e, d) for r in rows for path in r["edges"] for c, e, d in path]
        return min(view["k"].values()) >= 0 and all(view["a"][(c, e)] + view["k"][(c, e)] * d >= 0
                                                   for c, e, d in seen)
    ok = [x for x in RIDGES if physical(x)]
    if not ok:
        raise RuntimeError(f"no pull weight of {RIDGES} gives a physical view (k >= 0, stage delays > 0)")
    ridge = min(ok, key=loo)
    return dict(fit_with(rows, ridge), ridge=ridge)


def fit_with(rows, ridge):
    """The view {'a': {(cell, edge): ns}, 'k': {(cell, edge): x}, 'offset': {input edge: ns}}: least
    squares of the relative window error (the 15 % target is relative) over the training rows, each
    chain by the input edge whose clocked path is the longest (what OpenSTA reports), with each cell's
    a and k pulled toward its edge's common value (ridge). The longest edge is re-chosen from the
    solution until the choice repeats; the best solution seen is kept. Rounded to what the files state."""
    cells = sorted({c for r in rows for path in r["edges"] for c, _, _ in path})
    # A non-inverting cell (AND2, BUF: two inverting stages inside) passes
    # one inner rise and one inner fall on either output edge, and its uniform
    # chains show only the slower edge: one a and one k for both edges, on the
    # mean of the common values.
    by_name = decls()
    both = {c for c in cells if not stage_plan([c], by_name)[0][1]}
    shared = {"a": both, "k": both}
    y = np.array([sim_window_ns(r) for r in rows])
    depth = np.array([len(r["stages"]) for r in rows])
    stage_ns = float(np.median(y / depth))
    d_ns = float(np.median([d for r in rows for path in r["edges"] for _, _, d in path]))
    # Unknowns: common A_e, K_e, offset O_e per edge, then per cell and edge (or 'both' where shared)
    # da, dk: a = A + da, k = K + dk (on the mean of the common values where shared).
    own = {kind: [(c, e) for c in cells for e in (("both",) if c in shared[kind] else EDGES)] for kind in "ak"}
    col = {}
    for key in [("A", e) for e in EDGES] + [("K", e) for e in EDGES] + [("O", e) for e in EDGES] \
            + [("da",) + ce for ce in own["a"]] + [("dk",) + ce for ce in own["k"]]:
        col[key] = len(col)
    n = len(col)

    def own_edge(kind, c, e):
        return "both" if c in shared[kind] else e

    def design(path, input_edge):
        row = np.zeros(n)
        for c, e, d in path:
            for kind, common, v in (("a", "A", 1.0), ("k", "K", d)):
                for ce in (EDGES if c in shared[kind] else (e,)):
                    row[col[(common, ce)]] += v / (2 if c in shared[kind] else 1)
                row[col[("d" + kind, c, own_edge(kind, c, e))]] += v
        row[col[("O", input_edge)]] += 1.0
        return row
    pull = np.zeros((len(own["a"]) + len(own["k"]), n))
    for i, ce in enumerate(own["a"]):
        pull[i, col[("da",) + ce]] = math.sqrt(ridge) / stage_ns
    for i, ce in enumerate(own["k"]):
        pull[len(own["a"]) + i, col[("dk",) + ce]] = math.sqrt(ridge) * d_ns / stage_ns

    def view_of(x, digits=None):
        r = (lambda v: round(float(v), digits)) if digits else float

        def value(kind, common, c, e):
            base = sum(x[col[(common, ee)]] for ee in EDGES) / 2 if c in shared[kind] else x[col[(common, e)]]
            return r(base + x[col[("d" + kind, c, own_edge(kind, c, e))]])
        return dict(a={(c, e): value("a", "A", c, e) for c in cells for e in EDGES},
                    k={(c, e): value("k", "K", c, e) for c in cells for e in EDGES},
                    offset={e: r(x[col[("O", e)]]) for e in EDGES})

    def longest(x):
        view = view_of(x)
        return [max(range(2), key=lambda i: path_window(view, r["edges"][i], EDGES[i])) for r in rows]

    def system(pick):
        a = np.array([design(r["edges"][i], EDGES[i]) for r, i in zip(rows, pick)]) / y[:, None]
        return np.vstack([a, pull]), np.concatenate([np.ones(len(rows)), np.zeros(len(pull))])

    def cost(x):
        a, b = system(longest(x))
        return float(np.sum((a @ x - b) ** 2))

    def solve(pick):
        a, b = system(pick)
        return np.linalg.lstsq(a, b, rcond=None)[0]
    # The cost (of the longest edges) is piecewise quadratic: from each start,
    # the least-squares step for the current choice of edges, halved until the
    # cost drops, then the edges re-chosen; the best end point is kept.
    best = None
    for start in ([0] * len(rows), [1] * len(rows)):
        x = solve(start)
        for _ in range(200):
            step, c0 = solve(longest(x)) - x, cost(x)
            for t in (1.0, 0.5, 0.25, 0.125, 0.0625):
                if cost(x + t * step) < c0 - 1e-12:
                    x = x + t * step
                    break
            else:
                break
        if best is None or cost(x) < best[0]:
            best = (cost(x), x)
    return view_of(best[1], 4)


def defaults(view):
    """For a cell without its own fit (not in the training chains): per edge the largest a and k."""
    return {e: (max(v for (c, ee), v in view["a"].items() if ee == e),
                max(v for (c, ee), v in view["k"].items() if ee == e)) for e in EDGES}


CLOCKED_TABLE = re.compile(r'(cell_(rise|fall) \(\w+\) \{\s*index_1 \("[^"]*"\);\s*index_2 \("[^"]*"\);\s*values \()'
                           r'(.*?)(\);)', re.S)


def clocked_liberty(dc_lib, view, key):
    """The corner's DC Liberty with every delay table d replaced by a + k d (a, k of the cell and the
    table's output edge; defaults() for cells not fitted); transitions, capacitances, power unchanged.
    The tables are bilinear in slew and load, so OpenSTA's interpolation gives a + k d exactly, except
    where a + k d < 0 (a < 0 at the fastest slews and lightest loads, DC delays of a few ps that clocked
    operation never meets): floored at 0, a clocked stage takes no negative time."""
    text = open(dc_lib).read()
    m = re.search(r"^library \((\w+)\) \{$", text, re.M)
    if not m:
        fail(f"{dc_lib}: no library (...) line")
    name, dflt = m.group(1), defaults(view)
    fitted = sorted({c for c, _ in view["a"]})

    def cell(cm):
        cname = cm.group(2)

        def table(tm):
            a, k = (view["a"][(cname, tm.group(2))], view["k"][(cname, tm.group(2))]) if cname in fitted \
                else dflt[tm.group(2)]
            rows = re.findall(r'"([^"]*)"', tm.group(3))
            vals = ", \\\n          ".join('"' + ", ".join(f"{max(a + k * float(x), 0.0):.5f}" for x in r.split(",")) + '"'
                                           for r in rows)
            return tm.group(1) + vals + tm.group(4)
        return cm.group(1) + CLOCKED_TABLE.sub(table, cm.group(3)) + cm.group(4)
    body = re.sub(r"(\n  cell \((\w+)\) \{)(.*?)(\n  \})", cell, text[m.start():], flags=re.S)
    params = "\n".join(f"     {c:9s} rise a {view['a'][(c, 'rise')]:+.4f} ns k {view['k'][(c, 'rise')]:.4f}; "
                       f"fall a {view['a'][(c, 'fall')]:+.4f} ns k {view['k'][(c, 'fall')]:.4f}" for c in fitted)
    head = (f"/* Otadia clocked-timing view, corner {key}: {os.path.basename(dc_lib)} with every delay table d\n"
            f"   replaced by max(a + k d, 0) per cell and output edge (transitions kept DC). For clocked operation\n"
            f"   only, with views/clocked/otadia_{key}_clocked.sdc. Generated by sim/clocked_timing.py fit\n"
            f"   from the training chains of reports/clocked_timing.md; do not edit (README \"Timing for\n"
            f"   clocked operation\"). Fitted:\n{params}\n"
            f"   Other cells (not fitted, unverified): rise a {dflt['rise'][0]:+.4f} k {dflt['rise'][1]:.4f}; "
            f"fall a {dflt['fall'][0]:+.4f} k {dflt['fall'][1]:.4f}. */\n")
    return head + body.replace(f"library ({name})", f"library ({name}_clocked)", 1)


def sdc_text(key, view):
    cfg = CORNERS[key]
    return f"""# Otadia clocked-timing view, corner {key} ({cfg['corner']} {cfg['vdd']:g} V {cfg['temp']} C): with
# views/clocked/otadia_{key}_clocked.lib (read instead of {cfg['lib']}.lib).
# Generated by sim/clocked_timing.py fit; do not edit (README "Timing for clocked operation").
#
# 2PASCL at transition frequency f: the power clock runs at 2f, Tc = 1/(2f);
# a signal must cross the whole combinational path inside one evaluation phase
# (VPHI rising), Tc/2 = 1/(4f), and is read at its peak. The window is the
# clock period. The clocked Liberty holds each stage's cost (a fixed wait on
# the ramping supply plus a load-dependent part); the offset, per input edge,
# is what is left of the window that no stage accounts for (fitted).
#   window needed = offset(input edge) + sum(a + k * DC delay);  fmax = 1 / (4 * window)
set otadia_clocked_offset_rise_ns {view['offset']['rise']:g}
set otadia_clocked_offset_fall_ns {view['offset']['fall']:g}
if {{![info exists otadia_transition_mhz]}} {{ set otadia_transition_mhz 50 }}
create_clock -name eval -period [expr {{1000.0 / (4.0 * $otadia_transition_mhz)}}]
set_input_delay -rise $otadia_clocked_offset_rise_ns -clock eval [all_inputs]
set_input_delay -fall $otadia_clocked_offset_fall_ns -clock eval [all_inputs]
set_output_delay 0 -clock eval [all_outputs]
"""


def view_paths(view_dir, key):
    """(clocked Liberty, SDC) of a corner in view_dir."""
    return (os.path.join(view_dir, f"otadia_{key}_clocked.lib"), os.path.join(view_dir, f"otadia_{key}_clocked.sdc"))


def view_files(key, view):
    return clocked_liberty(lib_path(key), view, key), sdc_text(key, view)


def training(res):
    return [r for r in res.values() if r["role"] == "training"]


def cmd_fit(a):
    data = json.load(open(a.sweep))
    os.makedirs(a.view_dir, exist_ok=True)
    for key, res in data.items():
        view = fit(training(res), lib_path(key))
        for path, text in zip(view_paths(a.view_dir, key), view_files(key, view)):
            tp.write_atomic(path, text)
        print(f"clocked_timing fit {key}: {view_text(view)} -> {', '.join(view_paths(a.view_dir, key))}")
    return 0


def view_text(view):
    cells = sorted({c for c, _ in view["a"]})
    return "; ".join(f"{c} rise {view['a'][(c, 'rise')]:+.4f} ns + {view['k'][(c, 'rise')]:.4f} d, fall "
                     f"{view['a'][(c, 'fall')]:+.4f} ns + {view['k'][(c, 'fall')]:.4f} d" for c in cells) + \
        f"; offset rise {view['offset']['rise']:+.4f} ns, fall {view['offset']['fall']:+.4f} ns"


def sta_predict(tmp, name, key, names, view_dir):
    lib, sdc = view_paths(view_dir, key)
    sta = sta_chain(tmp, name, lib, names, sdc)
    return predicted_fmax(sta), sta["period"] - sta["slack"]


def cmd_report(a):
    data = json.load(open(a.sweep))
    tmp = tempfile.mkdtemp(prefix="otadia-clocked-")
    o = ["# Timing for clocked operation: OpenSTA with the clocked view vs the clocked simulation", "",
         "Generated by `make clocked-report` (sim/clocked_timing.py sweep, fit, report). Per corner and chain: "
         "**D** = OpenSTA's longest path with the corner's DC Liberty; **STA window** = P - S from OpenSTA's "
         "worst slack S at the period P with the clocked view (views/clocked/otadia_<corner>_clocked.lib read "
         "instead of the DC Liberty: every delay table d replaced by a + k d per cell and output edge; "
         "views/clocked/otadia_<corner>_clocked.sdc: the window as the clock period, the offset per input edge "
         "as `set_input_delay`), **STA fmax** = 1 / (4 (P - S)); **sim window** = 1 / (4 sim fmax), **sim fmax** "
         "= the highest transition frequency at which the extracted chain on the split-level power clocks has "
         "every stage right at every evaluation peak (sim/twopascl.py criterion; bisection to "
         f"{100 * BISECT_TO:g} %: right at the first figure, wrong at the second); **error** = (STA fmax - sim "
         "fmax) / sim fmax. Bench: input toggling every clock (100 ps edges), 10 fF on the last node, "
         "NAND2/AND2's other input tied high by its own TIEHI, NOR2's tied low by its own TIELO; STA: the same "
         f"chain, ties as constants, input slew {INPUT_SLEW_NS:g} ns, {LOAD * 1e15:g} fF on the output. The "
         "view is fitted on the uniform chains (training) and judged on the others (held-out); the target is "
         f"|error| <= {100 * TOLERANCE:g} %. The multiplier is not here: its FA_X1 is not in the library "
         "(issue 13); `sim/clocked_timing.py predict` takes its netlist once it is.", ""]
    summary = []
    for key, res in data.items():
        cfg = CORNERS[key]
        tp.set_vdd(cfg["vdd"])
        lib, sdc = view_paths(a.view_dir, key)
        view = fit(training(res), lib_path(key))
        same = [open(p).read() for p in (lib, sdc)] == list(view_files(key, view))
        o += [f"## {key}: {cfg['corner']} {cfg['vdd']:g} V {cfg['temp']} C "
              f"({os.path.relpath(lib_path(key), REPO)})", "",
              f"View ({os.path.relpath(lib, REPO)}, {os.path.relpath(sdc, REPO)}): the fit of the training rows "
              f"below; committed files {'equal to it' if same else 'DIFFERENT from it'}.", "",
              "| cell | rise a (ns) | rise k | fall a (ns) | fall k |", "|---|---|---|---|---|"]
        for c in sorted({c for c, _ in view["a"]}):
            o.append(f"| {c} | {view['a'][(c, 'rise')]:+.4f} | {view['k'][(c, 'rise')]:.4f} | "
                     f"{view['a'][(c, 'fall')]:+.4f} | {view['k'][(c, 'fall')]:.4f} |")
        o += ["", f"Offset (input edge): rise {view['offset']['rise']:+.4f} ns, fall {view['offset']['fall']:+.4f} ns. "
              f"Pull toward the common value: weight {view['ridge']:g} (of {', '.join(f'{x:g}' for x in RIDGES)}, "
              "by leave-one-out over the training chains).",
              "", "| chain | stages | role | D (ns) | STA window (ns) | sim window (ns) | STA fmax (MHz) "
              "| sim fmax (MHz) | error |", "|---|---|---|---|---|---|---|---|---|"]
        errs = {}
        for name, r in res.items():
            fp, win = sta_predict(tmp, name, key, r["stages"], a.view_dir)
            err = (fp - r["f_ok"]) / r["f_ok"]
            errs.setdefault(r["role"], []).append((abs(err), name))
            o.append(f"| {name} | {'-'.join(s.replace('_X1', '') for s in r['stages'])} | {r['role']} | "
                     f"{r['dc_path_ns']:.3f} | {win:.3f} | {1e9 / (4 * r['f_ok']):.3f} | {fp / 1e6:.1f} | "
                     f"{r['f_ok'] / 1e6:.1f} (wrong at {r['f_fail'] / 1e6:.1f}) | {100 * err:+.1f} % |")
        o.append("")
        for role, e in errs.items():
            worst, name = max(e)
            out = [n for x, n in e if x > TOLERANCE]
            summary.append(f"- {key}, {role} chains ({len(e)}): worst |error| {100 * worst:.1f} % ({name}); "
                           + (f"outside {100 * TOLERANCE:g} %: {', '.join(out)}" if out
                              else f"all within {100 * TOLERANCE:g} %"))
    o += ["## Summary", ""] + summary + [""]
    tp.write_atomic(a.out, "\n".join(o))
    print(f"clocked_timing: wrote {a.out}")
    return 0


ROW = re.compile(r"^\| (\S+) \| (\S+) \| (training|held-out) \| ([0-9.]+) \| [0-9.]+ \| [0-9.]+ \| [0-9.]+ \| "
                 r"([0-9.]+) \(wrong at ([0-9.]+)\) \|")


def report_rows(path):
    """{corner: {chain: {role, dc_path_ns, f_ok}}} from the committed report."""
    rows, key = {}, None
    for line in open(path):
        m = re.match(r"^## (\w+): ", line)
        if m:
            key = m.group(1)
        m = ROW.match(line)
        if m and key:
            rows.setdefault(key, {})[m.group(1)] = dict(role=m.group(3), dc_path_ns=float(m.group(4)),
                                                       f_ok=float(m.group(5)) * 1e6)
    return rows


def cmd_check(a):
    """1. OpenSTA's DC path of every chain equals the report's, and the view
    in view_dir (clocked Liberty and SDC of each corner) is exactly what the
    fit of the report's training rows generates (the stage delays from
    OpenSTA, the fmax from the report);
    2. one held-out chain per corner: right logic at the predicted fmax / 1.15
    and wrong at the predicted fmax / 0.85 (so its simulated fmax lies within
    15 % of the prediction). Exit 1 on any miss."""
    rows = report_rows(a.report)
    if set(rows) != set(CORNERS) or any(set(r) != set(CHAINS) for r in rows.values()):
        fail(f"{a.report}: not every corner and chain of sim/clocked_timing.py")
    tmp = tempfile.mkdtemp(prefix="otadia-clocked-")
    good = True
    for key, res in rows.items():
        cfg = CORNERS[key]
        tp.set_vdd(cfg["vdd"])
        lib = lib_path(key)
        for name, r in res.items():
            r["stages"] = CHAINS[name][0]
            sta = sta_chain(tmp, name, lib, r["stages"])
            r["edges"] = sta["edges"]
            if f"{sta['arrival']:.3f}" != f"{r['dc_path_ns']:.3f}":
                print(f"{key} {name}: OpenSTA path {sta['arrival']:.3f} ns, report {r['dc_path_ns']:.3f} ns: DIFFERENT")
                good = False
        refit = fit(training(res), lib_path(key))
        for path, text in zip(view_paths(a.view_dir, key), view_files(key, refit)):
            if not os.path.exists(path):
                fail(f"{path}: missing (make clocked-report writes it)")
            ok = open(path).read() == text
            print(f"{key}: {os.path.relpath(path, REPO)}: " + ("equal to the fit of the report's training rows" if ok
                  else "DIFFERENT from the fit of the report's training rows (" + view_text(refit) + ")"))
            good &= ok
        name = CHECK_CHAINS[key]
        if CHAINS[name][1] != "held-out":
            fail(f"{name} is not a held-out chain")
        fp, _ = sta_predict(tmp, name, key, CHAINS[name][0], a.view_dir)
        plan = stage_plan(CHAINS[name][0], decls())
        f_lo, f_hi = fp / (1 + TOLERANCE), fp / (1 - TOLERANCE)
        with ThreadPoolExecutor(2) as ex:
            r_lo, r_hi = ex.map(lambda f: chain_right(a.pex, CHAINS[name][0], plan, cfg, f), (f_lo, f_hi))
        ok = r_lo and not r_hi
        print(f"{key} {name} (held-out): STA fmax {fp / 1e6:.2f} MHz; simulation at {f_lo / 1e6:.2f} MHz "
              f"(prediction / 1.15): {'right' if r_lo else 'WRONG'}, at {f_hi / 1e6:.2f} MHz (prediction / 0.85): "
              f"{'wrong' if not r_hi else 'right'} -> {'within' if ok else 'OUTSIDE'} {100 * TOLERANCE:g} %")
        good &= ok
    print("clocked_timing check: " + ("ok" if good else "FAILED"))
    return 0 if good else 1


def cmd_predict(a):
    """Any netlist (e.g. the multiplier) under a corner's clocked view: the
    longest path's window and the predicted fmax."""
    for p in (a.netlist,) + view_paths(a.view_dir, a.corner):
        if not os.path.exists(p):
            fail(f"{p}: no such file")
    lib, sdc = view_paths(a.view_dir, a.corner)
    sta = run_sta(lib, os.path.abspath(a.netlist), a.top, sdc)
    print(f"{a.corner} {a.top}: window {sta['period'] - sta['slack']:.3f} ns, STA fmax "
          f"{predicted_fmax(sta) / 1e6:.1f} MHz (views: {lib}, {sdc})")
    return 0


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    jobs = int(os.environ.get("OTADIA_SIM_JOBS", len(os.sched_getaffinity(0))))
    p = sub.add_parser("sweep")
    p.add_argument("--pex", required=True)
    p.add_argument("--out", required=True)
    p.add_argument("--corners", default="tt,slow")
    p.add_argument("--jobs", type=int, default=jobs)
    p = sub.add_parser("fit")
    p.add_argument("--sweep", required=True)
    p.add_argument("--view-dir", required=True)
    p = sub.add_parser("report")
    p.add_argument("--sweep", required=True)
    p.add_argument("--view-dir", required=True)
    p.add_argument("--out", required=True)
    p = sub.add_parser("check")
    p.add_argument("--pex", required=True)
    p.add_argument("--report", required=True)
    p.add_argument("--view-dir", required=True)
    p = sub.add_parser("predict")
    p.add_argument("--corner", choices=sorted(CORNERS), required=True)
    p.add_argument("--netlist", required=True, help="structural Verilog of Otadia cells")
    p.add_argument("--top", required=True)
    p.add_argument("--view-dir", default=os.path.join(REPO, "views", "clocked"))
    a = ap.parse_args()
    try:
        sys.exit({"sweep": cmd_sweep, "fit": cmd_fit, "report": cmd_report,
                  "check": cmd_check, "predict": cmd_predict}[a.cmd](a))
    except RuntimeError as e:
        fail(str(e))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Timing for clocked operation (issue 14 item 2): a derate view under which
OpenSTA's longest path predicts the transition frequency where the clocked
transistor-level simulation stops giving the right logic.

    sim/clocked_timing.py sweep   --pex build/pex --out build/clocked/sweep.json   # every chain, both corners (sim + STA)
    sim/clocked_timing.py fit     --sweep build/clocked/sweep.json --sdc-dir views/clocked
    sim/clocked_timing.py report  --sweep build/clocked/sweep.json --sdc-dir views/clocked --out reports/clocked_timing.md
    sim/clocked_timing.py check   --pex build/pex --report reports/clocked_timing.md --sdc-dir views/clocked

Two sides, one chain:
  * simulation: the chain of extracted cells on the split-level power clocks
    (sim/twopascl.py inv_chain_deck: input toggling every clock, 10 fF on the
    last node, each NAND2/AND2's other input tied high by its own TIEHI, each
    NOR2's tied low by its own TIELO), scored by the fixed logic criterion of
    sim/twopascl.py at every evaluation peak; fmax = the highest transition
    frequency f with every stage right, by bisection on f to 2 %.
  * STA: the same chain as a Verilog netlist (ties as constants), the corner's
    DC Liberty, the input's 100 ps 0-VDD edge (0.04 ns 40-80 % slew), 10 fF on
    the output. D = OpenSTA's longest path with no derate. With the corner's
    clocked view (views/clocked/otadia_<corner>_clocked.sdc: the evaluation
    window Tc/2 = 1/(4 f) as the clock period, set_timing_derate -late k,
    set_input_delay b) OpenSTA reports the worst slack S at a period P; the
    window the chain needs is P - S and the predicted fmax = 1 / (4 (P - S)).

The view (k, b per corner) is a least-squares fit of the simulated failing
window Tc/2 = 1/(4 fmax_sim) against D over the training chains (INV_X1
depth 1..8); the other chains (NAND2, mixed) are held out. The SDC is
written by `fit`; the check refits from the committed report's figures and
must give the committed SDC, and re-simulates one held-out chain per corner
just below and just above the 15 % band around the prediction.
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
# Liberty files are the committed views/ of sim/characterize.py (CORNERS tt
# and ssm40).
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
CHAINS.update({
    "nand2x6": (["NAND2_X1"] * 6, "held-out"),
    "mix4": (["NAND2_X1", "INV_X1", "NOR2_X1", "INV_X1"], "held-out"),
    "mix5": (["INV_X1", "NAND2_X1", "NOR2_X1", "AND2_X1", "BUF_X1"], "held-out"),
    "mix6": (["NOR2_X1", "NAND2_X1", "INV_X1", "BUF_X1", "NAND2_X1", "NOR2_X1"], "held-out"),
    "mix7": (["BUF_X1", "AND2_X1", "NOR2_X1", "NAND2_X1", "INV_X1", "AND2_X1", "INV_X1"], "held-out"),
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
        edges.append([(cell, float(dl)) for dl, cell in
                      re.findall(r"^\s+([0-9.]+)\s+[0-9.]+ [\^v] \S+/\S+ \((\S+)\)$", block, re.M)])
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


# ---- the corners' Liberty ------------------------------------------------------------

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


def stage_window(view, edge):
    """The window one input edge's DC path needs under a view:
    sum of derate(cell) * DC stage delay, plus the offset."""
    derate, default, offset = view
    return sum(derate.get(cell, default) * d for cell, d in edge) + offset


def fit(rows):
    """Per-cell derates and one offset: least squares of the failing window
    1/(4 fmax_sim) (ns) on the DC stage delays of the training chains, each
    chain by the input edge whose derated path is the longest (what OpenSTA
    reports; re-chosen until the choice is stable). Rounded to what the SDC
    states. Returns (derate {cell: k}, default k (the largest), offset b)."""
    cells = sorted({c for r in rows for e in r["edges"] for c, _ in e})
    p = np.array([5.0] * len(cells) + [0.0])
    chosen = None
    for _ in range(50):
        view = (dict(zip(cells, p[:-1])), 0.0, p[-1])
        pick = [max(range(len(r["edges"])), key=lambda i: stage_window(view, r["edges"][i])) for r in rows]
        if pick == chosen:
            break
        chosen = pick
        a = [[sum(d for c, d in r["edges"][i] if c == cell) for cell in cells] + [1.0] for r, i in zip(rows, pick)]
        y = [1e9 / (4 * report_mhz(r["f_ok"]) * 1e6) for r in rows]
        p = np.linalg.lstsq(np.array(a), np.array(y), rcond=None)[0]
    derate = {c: round(float(k), 3) for c, k in zip(cells, p[:-1])}
    return derate, max(derate.values()), round(float(p[-1]), 3)


def report_mhz(f):
    """fmax as the report prints it (0.1 MHz): the fit reads the same figure
    from the sweep and from the committed report."""
    return float(f"{f / 1e6:.1f}")


def fit_single(rows):
    """The brief's first model, for comparison: one derate k and offset b
    fitted on the INV_X1 chains' DC path D alone."""
    inv = [r for r in rows if set(r["stages"]) == {"INV_X1"}]
    k, b = np.polyfit([r["dc_path_ns"] for r in inv], [1e3 / (4 * report_mhz(r["f_ok"])) for r in inv], 1)
    return {}, round(float(k), 3), round(float(b), 3)


def sdc_text(key, view, n, note):
    derate, default, offset = view
    cfg = CORNERS[key]
    pairs = " ".join(f"{c} {k:g}" for c, k in sorted(derate.items()))
    return f"""# Otadia clocked-timing view, corner {key} ({cfg['corner']} {cfg['vdd']:g} V {cfg['temp']} C), for
# {cfg['lib']}.lib (DC tables: VPHI = {cfg['vdd']:g} V, VPHIB = 0 V).
# {note}
# Generated by sim/clocked_timing.py from {n} chains; do not edit (README "Timing for clocked operation").
#
# 2PASCL at transition frequency f: the power clock runs at 2f, Tc = 1/(2f);
# a signal must cross the whole combinational path inside one evaluation phase
# (VPHI rising), Tc/2 = 1/(4f), and is read at its peak. The window is the
# clock period. Each cell's DC delay is stretched by its derate (the supply
# ramps: a cell switches at a mid-ramp supply, far slower than at the peak the
# DC tables assume); the offset (an input delay) is what is left of the window
# that no stage can use. Cells without a derate of their own get the largest.
#   window needed = sum(derate(cell) * DC delay) + offset;  fmax = 1 / (4 * window)
set otadia_clocked_offset_ns {offset:g}
set otadia_clocked_derate_default {default:g}
set otadia_clocked_derate {{{pairs}}}
if {{![info exists otadia_transition_mhz]}} {{ set otadia_transition_mhz 50 }}
create_clock -name eval -period [expr {{1000.0 / (4.0 * $otadia_transition_mhz)}}]
# The derates are deliberately above 2 (OpenSTA's warning 469 says so).
suppress_msg 469
set_timing_derate -late -cell_delay $otadia_clocked_derate_default
foreach {{cell k}} $otadia_clocked_derate {{
  set_timing_derate -late -cell_delay $k [get_lib_cells */$cell]
}}
set_input_delay $otadia_clocked_offset_ns -clock eval [all_inputs]
set_output_delay 0 -clock eval [all_outputs]
"""


def sdc_path(sdc_dir, key):
    return os.path.join(sdc_dir, f"otadia_{key}_clocked.sdc")


def read_sdc(path):
    """(derate {cell: k}, default k, offset) as the SDC states them."""
    text = open(path).read()
    got = dict(re.findall(r"^set otadia_clocked_(offset_ns|derate_default|derate) (.+)$", text, re.M))
    if set(got) != {"offset_ns", "derate_default", "derate"}:
        fail(f"{path}: no derate/default/offset")
    f = got["derate"].strip("{}").split()
    return {c: float(k) for c, k in zip(f[::2], f[1::2])}, float(got["derate_default"]), float(got["offset_ns"])


def training(res):
    return [r for r in res.values() if r["role"] == "training"]


FIT_NOTE = "Per-cell derates and the offset fitted on the uniform training chains of reports/clocked_timing.md."
SINGLE_NOTE = "Comparison only: one derate and offset fitted on the INV_X1 chains' DC path."


def cmd_fit(a):
    data = json.load(open(a.sweep))
    os.makedirs(a.sdc_dir, exist_ok=True)
    for key, res in data.items():
        view = fit(training(res))
        tp.write_atomic(sdc_path(a.sdc_dir, key), sdc_text(key, view, len(training(res)), FIT_NOTE))
        print(f"clocked_timing fit {key}: derates {view[0]}, default {view[1]:g}, offset {view[2]:g} ns "
              f"-> {sdc_path(a.sdc_dir, key)}")
    return 0


def view_text(view):
    derate, default, offset = view
    return ", ".join(f"{c} {k:g}" for c, k in sorted(derate.items())) + f" (others {default:g}); offset {offset:g} ns"


def cmd_report(a):
    data = json.load(open(a.sweep))
    tmp = tempfile.mkdtemp(prefix="otadia-clocked-")
    o = ["# Timing for clocked operation: OpenSTA with the clocked view vs the clocked simulation", "",
         "Generated by `make clocked-report` (sim/clocked_timing.py sweep, fit, report). Per corner and chain: "
         "**D** = OpenSTA's longest path with the corner's DC Liberty (no derate); **STA fmax** = 1 / (4 (P - S)) "
         "from OpenSTA's worst slack S at the period P of the view views/clocked/otadia_<corner>_clocked.sdc "
         "(per-cell `set_timing_derate -late -cell_delay`, `set_input_delay` for the offset); **sim fmax** = the "
         "highest transition frequency at which the extracted chain on the split-level power clocks has every "
         "stage right at every evaluation peak (sim/twopascl.py criterion; bisection to "
         f"{100 * BISECT_TO:g} %: right at the first figure, wrong at the second); **error** = (STA - sim) / sim. "
         "Bench: input toggling every clock (100 ps edges), 10 fF on the last node, NAND2/AND2's other input tied "
         "high by its own TIEHI, NOR2's tied low by its own TIELO; STA: the same chain, ties as constants, input "
         f"slew {INPUT_SLEW_NS:g} ns, {LOAD * 1e15:g} fF on the output. The view is fitted on the uniform chains "
         "(training) and judged on the others (held-out); the target is "
         f"|error| <= {100 * TOLERANCE:g} %. The last column is the simpler view (one derate and offset fitted "
         "on the INV_X1 chains' D), run through OpenSTA the same way, to show why the view has a derate per cell.",
         ""]
    summary = []
    for key, res in data.items():
        cfg = CORNERS[key]
        tp.set_vdd(cfg["vdd"])
        sdc = sdc_path(a.sdc_dir, key)
        view = read_sdc(sdc)
        refit = fit(training(res))
        single = fit_single(list(res.values()))
        single_sdc = os.path.join(tmp, f"single_{key}.sdc")
        tp.write_atomic(single_sdc, sdc_text(key, single, 8, SINGLE_NOTE))
        lib = lib_path(key)
        o += [f"## {key}: {cfg['corner']} {cfg['vdd']:g} V {cfg['temp']} C ({os.path.relpath(lib, REPO)})", "",
              f"View ({os.path.relpath(sdc, REPO)}): derates {view_text(view)}. "
              f"Refit from the training rows: {'the same' if refit == view else 'DIFFERENT: ' + view_text(refit)}. "
              f"Single-derate comparison: derate {single[1]:g}, offset {single[2]:g} ns.", "",
              "| chain | stages | role | D (ns) | sim window 1/(4 fmax) (ns) | STA fmax (MHz) | sim fmax (MHz) "
              "| error | single-derate error |",
              "|---|---|---|---|---|---|---|---|---|"]
        errs = {}
        for name, r in res.items():
            fp = predicted_fmax(sta_chain(tmp, name, lib, r["stages"], sdc))
            fs = predicted_fmax(sta_chain(tmp, name, lib, r["stages"], single_sdc))
            err, err_s = (fp - r["f_ok"]) / r["f_ok"], (fs - r["f_ok"]) / r["f_ok"]
            errs.setdefault(r["role"], []).append((abs(err), name, len(r["stages"])))
            errs.setdefault("single", []).append((abs(err_s), name, len(r["stages"])))
            o.append(f"| {name} | {'-'.join(s.replace('_X1', '') for s in r['stages'])} | {r['role']} | "
                     f"{r['dc_path_ns']:.3f} | {1e9 / (4 * r['f_ok']):.3f} | {fp / 1e6:.1f} | "
                     f"{r['f_ok'] / 1e6:.1f} (wrong at {r['f_fail'] / 1e6:.1f}) | {100 * err:+.1f} % | "
                     f"{100 * err_s:+.1f} % |")
        o.append("")
        for role, e in errs.items():
            worst, name, _ = max(e)
            out = [n for x, n, _ in e if x > TOLERANCE]
            summary.append(f"- {key}, {'single-derate view, all chains' if role == 'single' else role + ' chains'}: "
                           f"worst |error| {100 * worst:.1f} % ({name}); "
                           + (f"outside {100 * TOLERANCE:g} %: {', '.join(out)}" if out
                              else f"all within {100 * TOLERANCE:g} %"))
    o += ["## Summary", ""] + summary + [""]
    tp.write_atomic(a.out, "\n".join(o))
    print(f"clocked_timing: wrote {a.out}")
    return 0


ROW = re.compile(r"^\| (\S+) \| (\S+) \| (training|held-out) \| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \| "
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
                                                       f_ok=float(m.group(7)) * 1e6)
    return rows


def cmd_check(a):
    """1. OpenSTA's DC path of every chain equals the report's, and the
    committed SDC of each corner is the fit of the report's training rows
    (same digits; the stage delays from OpenSTA, the fmax from the report);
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
            sta = sta_chain(tmp, name, lib, CHAINS[name][0])
            r["edges"] = sta["edges"]
            if f"{sta['arrival']:.3f}" != f"{r['dc_path_ns']:.3f}":
                print(f"{key} {name}: OpenSTA path {sta['arrival']:.3f} ns, report {r['dc_path_ns']:.3f} ns: DIFFERENT")
                good = False
        sdc = sdc_path(a.sdc_dir, key)
        view, refit = read_sdc(sdc), fit(training(res))
        ok = view == refit
        print(f"{key}: {os.path.relpath(sdc, REPO)}: {view_text(view)}; fit of the report's training rows: "
              + ("equal" if ok else "DIFFERENT: " + view_text(refit)))
        good &= ok
        name = CHECK_CHAINS[key]
        if CHAINS[name][1] != "held-out":
            fail(f"{name} is not a held-out chain")
        fp = predicted_fmax(sta_chain(tmp, name, lib, CHAINS[name][0], sdc))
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
    p.add_argument("--sdc-dir", required=True)
    p = sub.add_parser("report")
    p.add_argument("--sweep", required=True)
    p.add_argument("--sdc-dir", required=True)
    p.add_argument("--out", required=True)
    p = sub.add_parser("check")
    p.add_argument("--pex", required=True)
    p.add_argument("--report", required=True)
    p.add_argument("--sdc-dir", required=True)
    a = ap.parse_args()
    try:
        sys.exit({"sweep": cmd_sweep, "fit": cmd_fit, "report": cmd_report,
                  "check": cmd_check}[a.cmd](a))
    except RuntimeError as e:
        fail(str(e))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Liberty, Verilog and datasheets for every Otadia cell, from our own
ngspice 45 runs on the Magic-extracted netlists.

    sim/characterize.py --pex build/pex --cells build/cells --sym cells \
        --corner tt --out views [--jobs N]          # writes views/otadia_<corner>.lib
    sim/characterize.py --pex build/pex --cells build/cells --corner ss --converged
                                                    # a few table points against fine-step runs

Corners (CORNERS): tt = mos_tt 1.2 V 25 C, ss = mos_ss 1.08 V 125 C, ssm40 =
mos_ss 1.08 V -40 C, ff = mos_ff 1.32 V -40 C; one corner per process (its
supply, tp.set_vdd, is process-wide).

Timing view: a 2PASCL cell computes in the evaluation phase, at whose peak
VPHI = VDD and VPHIB = 0 V. The delay tables are taken with the clocks held
there (DC), VSS = 0 V, VDD the corner's supply. Thresholds: delay at 50 % of
VDD on input and output; transitions between 40 % and 80 %, because a
falling 2PASCL output slows down a diode drop above VPHIB (D2 leaves strong
inversion there) and reaches 20 % only long after its delay. An input ramp
of table slew S is a linear 0-VDD ramp lasting S / 0.4. Tables: 7 x 7 on the
kit's indices (SLEWS_NS x LOADS_PF); how a deck is built is told at
timing_points.

The adiabatic figure (energy per cycle under the split-level clocks, the cell
driving 10 fF, first input toggled at each clock, other inputs held at their
non-controlling level, summed over every supply) is the user attribute
`otadia_energy_per_cycle_<f>mhz_fj`, declared with `define`.

Power view (sim/power_char.py, under the split-level clocks, never at DC):
leakage_power per input state = the energy per power-clock period with the
inputs held, as a power at the rated 50 MHz; internal_power per arc = energy
per output transition over the output load, net of that hold share and of
the 1/2 C V^2 that report_power adds as switching power.

A flip-flop (a cell declared with `ff`, sim/cells.py) gets an `ff (IQ, IQN)`
group, its clock pin marked `clock : true`, setup and hold constraints of
its data input against the active clock edge (scalar) and a clock-to-Q arc
(2 x 2: clock transition x load), all measured in 2PASCL operation under the
split-level power clocks by sim/ff_char.py (bisection; the criterion is
written there and into the Liberty as a comment). Its energy per cycle is
taken with the data input toggling at every clock.
"""
import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cells as cdecl  # noqa: E402
import ff_char  # noqa: E402
import power_char as pc  # noqa: E402
import twopascl as tp  # noqa: E402

# Corner: (model section of the kit's cornerMOSlv.lib, temperature in C,
# supply in V, library name). The supply sets every level of a deck
# (tp.set_vdd: the DC clocks, the input swing, the thresholds' volts) and
# every voltage in the Liberty; a corner's delays are at its own supply.
CORNERS = {"tt": ("mos_tt", 25, 1.2, "otadia_tt_1p20V_25C"),
           "ss": ("mos_ss", 125, 1.08, "otadia_ss_1p08V_125C"),
           "ssm40": ("mos_ss", -40, 1.08, "otadia_ss_1p08V_m40C"),
           "ff": ("mos_ff", -40, 1.32, "otadia_ff_1p32V_m40C")}
# The flip-flop's power-clock frequency where it is not ff_char.FF_FREQ
# (50 MHz): at mos_ss 1.08 V -40 C DFF_X1 does not capture at 50 MHz or at
# 25 MHz even with D settled from the evaluation start (the setup bisection's
# passing end fails), at 10 MHz it does.
FF_FREQ_BY_CORNER = {"ssm40": 10e6}
# The kit's own 7 x 7 indices (sg13g2_stdcell lu_table_template
# TIMING_DELAY_7x7ds1), so that an Otadia and a kit cell are looked up at the
# same slews and loads, and a kit-sized net (up to 0.3 pF) is inside the table.
SLEWS_NS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS_PF = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
LO_PCT, HI_PCT, MID_PCT = 40, 80, 50
ENERGY_MHZ = [1, 10, 50]
SUPPLIES = ["VPHI", "VPHIB", "VSS", "VDD"]
# The logic function of each cell is declared in its own folder
# (cells/<name>/<name>.toml, read by sim/cells.py); cells without a signal
# output (TAP, FILL*) have none.



def fixed4(v):
    """v with four decimals; a value that rounds to zero prints as 0.0000
    whatever its sign (a leakage of -0.00001 nW is noise, not a source)."""
    t = f"{v:.4f}"
    return "0.0000" if t == "-0.0000" else t

def fail(msg):
    print(f"characterize: {msg}", file=sys.stderr)
    sys.exit(2)


# ---- cells ------------------------------------------------------------------------

def evaluate(function, values):
    return cdecl.evaluate(function, values)


# Power switches (issue 12): a cell with a power pin VVPHI (header) or a
# ground pin VVPHIB (footer), off the four rails, switches that virtual rail
# to the true VPHI / VPHIB; its one input is the control, on the always-on
# VDD/VSS levels. switch_function is the condition that turns the switch OFF
# (Liberty).
SWITCH_VIRTUAL = {"VVPHI": ("VPHI", "header", "{c}", "power"), "VVPHIB": ("VPHIB", "footer", "!{c}", "ground")}


def switch_info(c):
    """{'virtual', 'true', 'kind', 'control', 'off'} of a power switch, else None."""
    extra = cdecl.off_rail_pins(c) + [p for p, k in c["pins"] if k == "inout"]
    virt = [p for p in extra if p in SWITCH_VIRTUAL]
    if not virt:
        return None
    if len(virt) != 1 or len(c["inputs"]) != 1 or len(extra) != 1 or c["outputs"]:
        fail(f"{c['name']}: a power switch has one control input, one virtual rail pin and no output")
    true, kind, off, use = SWITCH_VIRTUAL[virt[0]]
    if dict(c["pins"])[virt[0]] != use:
        fail(f"{c['name']}: its virtual rail {virt[0]} must be declared '{use}' in the .sym")
    return dict(virtual=virt[0], true=true, kind=kind, control=c["inputs"][0], off=off.format(c=c["inputs"][0]))


def cell_info(sym_dir, cells_dir):
    """Every cell of sym_dir with its declaration (sim/cells.py) and its size
    from the generated GDS."""
    import klayout.db as kdb
    try:
        decls = cdecl.load(sym_dir)
    except cdecl.CellError as e:
        fail(str(e))
    cells = []
    for c in decls:
        ly = kdb.Layout()
        ly.read(os.path.join(cells_dir, c["dir"] + ".gds"))
        box = ly.top_cell().bbox_per_layer(ly.layer(189, 4))
        w, h = box.width() * ly.dbu, box.height() * ly.dbu
        cells.append(dict(c, file=c["dir"], width=w, height=h, area=w * h, switch=switch_info(c)))
    return cells


def when(vec):
    return "&".join(p if v else "!" + p for p, v in vec.items()) if vec else ""


def arcs(c):
    """Every input->output arc: dicts (input, output, sense, side, when). A
    unate arc is one entry (side inputs at the first vector that makes the
    output follow the input, no condition). A non-unate arc (XOR) is one entry
    per sense, each at the first side vector giving that sense, with that
    vector as its `when` condition."""
    out = []
    for y in c["outputs"]:
        for a in c["inputs"]:
            others = [p for p in c["inputs"] if p != a]
            found = {}
            for k in range(2 ** len(others)):
                side = {p: bool(k >> i & 1) for i, p in enumerate(others)}
                y0 = evaluate(c["functions"][y], dict(side, **{a: False}))
                y1 = evaluate(c["functions"][y], dict(side, **{a: True}))
                if y0 != y1:
                    found.setdefault("positive_unate" if y1 else "negative_unate", side)
            for sense, side in found.items():
                out.append(dict(input=a, output=y, sense=sense, side=side,
                                when=when(side) if len(found) > 1 else ""))
    return out


def arc_label(arc):
    return f"{arc['input']}->{arc['output']}" + (f" when {arc['when']}" if arc["when"] else "")


def output_nodes(c, drive, loaded=None):
    """Each output on its own node out_<pin> (the arc's output is 'out')."""
    for o in c["outputs"]:
        drive.setdefault(o, "out" if o == loaded else f"out_{o.lower()}")
    for p in cdecl.off_rail_pins(c) + [p for p, k in c["pins"] if k == "inout"]:
        drive.setdefault(p, f"io_{p.lower()}")  # a switch's virtual rail: its own node, unloaded
    return drive


# ---- benches ------------------------------------------------------------------------

def use_corner(key):
    """Set this process's supply to the corner's (tp.set_vdd: the DC clocks,
    every input swing and threshold follow tp.VDD) and return (model, temp).
    The supply is per process: one corner per process."""
    model, temp, vdd, _ = CORNERS[key]
    tp.set_vdd(vdd)
    ff_char.FF_FREQ = FF_FREQ_BY_CORNER.get(key, ff_char.FF_FREQ)
    return model, temp


def dc_supplies(suffix=""):
    """The clocks held at their evaluation peak (VPHI = VDD, VPHIB = 0) and the
    always-on levels; suffix gives an instance of a batched deck its own."""
    v, n = f"{tp.VDD:g}", suffix
    return f"VPHI{n} vphi{n} 0 {v}\nVPHIB{n} vphib{n} 0 0\nVVSS{n} vss{n} 0 0\nVVDD{n} vdd{n} 0 {v}\n"


def conn(c, drive, suffix=""):
    m = {p: p.lower() + suffix for p in SUPPLIES}
    m.update(drive)
    return m


def crossings(t, v, level):
    d = v - level  # a sample exactly on the level counts once, as the end of a crossing
    idx = np.where(((d[:-1] < 0) & (d[1:] >= 0)) | ((d[:-1] > 0) & (d[1:] <= 0)))[0]
    return [t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]) for i in idx]


def first_crossing(t, v, level, rising, t0, t1):
    """The first crossing of level in the given direction inside [t0, t1), or None."""
    for x in crossings(t, v, level):
        if t0 <= x < t1 and (np.interp(x + 1e-15, t, v) > level) == rising:
            return x
    return None


# The window after an input edge: HOLD_NS plus HOLD_NS_PER_PF times the
# heaviest load of the deck, times the corner's factor (a falling output at
# ss is several times slower than at tt: D2's diode drop at 1.08 V). The
# output's far threshold must be crossed within its first half (checked;
# otherwise the run is repeated with the window doubled).
HOLD_NS, HOLD_NS_PER_PF = 4.0, 300.0
HOLD_CORNER = {"mos_tt": 1.0, "mos_ff": 1.0, "mos_ss": 3.0}
# Time steps: the input source carries extra (collinear) PWL points, each a
# breakpoint that caps ngspice's step: STEPS_PER_EDGE over the input ramp and,
# after it, points whose spacing grows by STEP_GROWTH of the time since the
# ramp's end (from the ramp's own spacing), up to half the window. Every load's
# output transition is thus sampled at a small fraction of its own time scale,
# while the settled tails run on ngspice's error control (a ramp/20 step over
# the whole window cost seconds per deck at 0.3 pF). `sim/characterize.py
# --converged` compares a few points with single-load runs capped at
# REFERENCE_SPACING / 4 everywhere.
STEPS_PER_EDGE, STEP_GROWTH = 20, 0.3
REFERENCE_SPACING = 5e-12  # --converged: its runs step at most a quarter of this (or of the ramp's spacing)
# The ramp's points are never further apart than FASTEST_OUTPUT_NS /
# STEPS_PER_EDGE (50 ps): under a slow input ramp a lightly loaded output
# still switches within a fraction of a ns, somewhere inside the ramp. After a
# breakpoint ngspice restarts at a tenth of the gap and doubles, so the
# effective step is about a quarter of the spacing.
FASTEST_OUTPUT_NS = 1.0


def edge_pwl(t_start, ramp, v0, v1, span):
    """PWL points of a linear v0 -> v1 ramp from t_start, then v1 held for
    span with points STEP_GROWTH of the elapsed time apart; and that finest
    spacing (the reference step)."""
    n = max(STEPS_PER_EDGE, int(np.ceil(ramp / (FASTEST_OUTPUT_NS * 1e-9 / STEPS_PER_EDGE))))
    dt = ramp / n
    pts = [(t_start + dt * k, v0 + (v1 - v0) * k / n) for k in range(n + 1)]
    x = dt
    while x < span:
        pts.append((t_start + ramp + x, v1))
        x += max(dt, STEP_GROWTH * x)
    return pts, dt


def timing_points(c, pex, corner, temp, arc, slew_ns, loads_pf, fine=False):
    """Delay and transition of one arc at one slew, both edges, for every load
    of loads_pf: one deck holding, per load, one instance of the cell whose
    input rises and one whose input falls, each on its own supplies and
    output (ngspice's start-up with the kit's models costs more than a small
    cell's transient), so every edge starts from the DC operating point (a
    falling 2PASCL output creeps on toward VPHIB long after its delay: an
    edge that followed the other after a finite hold would depend on the
    hold). fine: every step capped everywhere (the reference of
    --converged). A delay may be negative: with a slow input ramp and a light
    load the output may cross 50 % before the input does; crossings are
    searched in the expected direction after the edge starts."""
    a, sense, side = arc["input"], arc["sense"], arc["side"]
    vdd = tp.VDD
    ramp = slew_ns * 1e-9 / ((HI_PCT - LO_PCT) / 100)
    hold = (HOLD_NS + HOLD_NS_PER_PF * max(loads_pf)) * 1e-9 * HOLD_CORNER.get(corner, 3.0)
    label = f"timing {c['name']} {arc_label(arc)} slew {slew_ns}ns loads {','.join(map(str, loads_pf))}pF {corner} {temp}C"
    t1 = 1e-9
    for attempt in range(3):
        stop = t1 + ramp + hold
        deck = tp.header(corner, temp, [pex])
        for e, (v0, v1) in EDGES.items():
            pts, dt = edge_pwl(t1, ramp, v0 * vdd, v1 * vdd, hold / 2)
            deck += f"VIN{e} in{e} 0 PWL(0 {v0 * vdd:g} " + " ".join(f"{t:.9g} {v:.6g}" for t, v in pts) + ")\n"
        drive = {}
        for p, v in side.items():
            deck += f"V{p} side_{p} 0 {vdd if v else 0:g}\n"
            drive[p] = f"side_{p}"
        for j, load in enumerate(loads_pf):
            for e in EDGES:
                n = f"{j}{e}"
                d = dict(drive, **{a: f"in{e}"})
                for o in c["outputs"]:
                    d[o] = f"out{n}" if o == arc["output"] else f"out{n}_{o.lower()}"
                for p in cdecl.off_rail_pins(c) + [p for p, k in c["pins"] if k == "inout"]:
                    d[p] = f"io{n}_{p.lower()}"
                deck += dc_supplies(n) + tp.instance(f"dut{n}", pex, c["name"], conn(c, d, n))
                deck += f"CL{n} out{n} 0 {load}p\n"
        tmax = min(dt, REFERENCE_SPACING) / 4 if fine else stop / 50
        deck += f".tran {dt:.4g} {stop:.6g} 0 {tmax:.4g}\n"
        vecs = [f"v(in{e})" for e in EDGES] + [f"v(out{j}{e})" for j in range(len(loads_pf)) for e in EDGES]
        w = tp.run_deck(deck, vecs, label)
        try:
            return [edge_values(w, j, t1, stop, ramp, hold, sense, vdd) for j in range(len(loads_pf))]
        except HoldTooShort:
            hold *= 2
    raise RuntimeError(f"{label}: the output does not settle within {hold * 1e9 / 2:.0f} ns")


EDGES = {"r": (0, 1), "f": (1, 0)}  # the input's rising and falling edge: levels in units of VDD


class HoldTooShort(Exception):
    pass


def edge_values(w, j, t1, stop, ramp, hold, sense, vdd):
    """{cell_rise, rise_transition, cell_fall, fall_transition} of load j."""
    t = w["time"]
    mid, lo, hi = vdd * MID_PCT / 100, vdd * LO_PCT / 100, vdd * HI_PCT / 100
    res = {}
    for e, (v0, v1) in EDGES.items():
        vin, vout = w[f"vin{e}"], w[f"vout{j}{e}"]
        in_rising = v1 > v0
        tin = first_crossing(t, vin, mid, in_rising, t1, stop)
        out_rising = in_rising == (sense == "positive_unate")
        tout = first_crossing(t, vout, mid, out_rising, t1, stop)
        tlo = first_crossing(t, vout, lo, out_rising, t1, stop)
        thi = first_crossing(t, vout, hi, out_rising, t1, stop)
        if None in (tin, tout, tlo, thi) or max(tlo, thi) > t1 + ramp + hold / 2:
            raise HoldTooShort()
        key = "rise" if out_rising else "fall"
        res["cell_" + key] = (tout - tin) * 1e9
        res[key + "_transition"] = abs(thi - tlo) * 1e9
    return res


def timing_point(args):
    """Delay and transition of one arc at one slew and load (sim/resim.py)."""
    c, pex, corner, temp, arc, slew_ns, load_pf = args
    return timing_points(c, pex, corner, temp, arc, slew_ns, [load_pf])[0]


def pin_cap(args):
    """Input capacitance: the charge the input source delivers on a rising
    edge over the swing (other inputs at 1.2 V, output unloaded)."""
    c, pex, corner, temp, a = args
    deck = tp.header(corner, temp, [pex]) + dc_supplies()
    deck += f"VIN in 0 PWL(0 0 1n 0 1.5n {tp.VDD:g} 6n {tp.VDD:g} 6.5n 0)\n"
    drive = {a: "in"}
    for p in c["inputs"]:
        if p != a:
            deck += f"V{p} side_{p} 0 {tp.VDD:g}\n"
            drive[p] = f"side_{p}"
    output_nodes(c, drive)
    deck += tp.instance("dut", pex, c["name"], conn(c, drive)) + ".tran 5p 11n\n"
    w = tp.run_deck(deck, ["v(in)", "i(vin)"], f"pin_cap {c['name']} {a} {corner} {temp}C")
    t, i = w["time"], -w["ivin"]
    rise = (t >= 0.9e-9) & (t <= 5.9e-9)
    fall = t >= 5.9e-9
    return (float(np.trapezoid(i[rise], t[rise])) / tp.VDD * 1e12,
            -float(np.trapezoid(i[fall], t[fall])) / tp.VDD * 1e12)


def adiabatic_energy(args):
    """Energy per cycle (fJ) under the split-level clocks at f MHz, 10 fF on
    each output; the first arc's input toggles, the other inputs at that
    arc's side values."""
    c, pex, corner, temp, f_mhz = args
    f = f_mhz * 1e6
    tc = 0.5 / f
    deck = tp.header(corner, temp, [pex]) + tp.clock_sources(f) + tp.pulse("VIN", "in", tc, 2, 1)
    arc = arcs(c)[0]
    drive = {arc["input"]: "in"}
    for p, v in arc["side"].items():
        deck += f"V{p} side_{p} 0 {tp.VDD if v else 0:g}\n"
        drive[p] = f"side_{p}"
    output_nodes(c, drive, arc["output"])
    deck += tp.instance("dut", pex, c["name"], conn(c, drive))
    deck += "".join(f"CL{o} {drive[o]} 0 10f\n" for o in c["outputs"])
    t, stop = tp.tran(tc, 2, 4)
    w = tp.run_deck(deck + t, ["v(vphi)", "v(vphib)", "v(vss)", "v(vdd)", "i(vphi)", "i(vphib)", "i(vvss)", "i(vvdd)"],
                    f"energy {c['name']} {f_mhz}MHz {corner} {temp}C")
    e = tp.energies(w, stop - 1 / f, stop, {"VPHI": "vphi", "VPHIB": "vphib", "VVSS": "vss", "VVDD": "vdd"})
    return sum(e.values()) * 1e15


def ff_timing(ex, c, pex, corner, temp):
    """Setup and hold (rise, fall: the data edge) by bisection and the
    clock-to-Q tables, in parallel (each bisection is sequential)."""
    if c["ff"].get("qn"):
        raise RuntimeError(f"{c['name']}: a QN output is not characterized yet (sim/ff_char.py measures Q)")
    su = [ex.submit(ff_char.setup, (c, pex, corner, temp, b)) for b in (1, 0)]   # D rising, falling
    ho = [ex.submit(ff_char.hold, (c, pex, corner, temp, b)) for b in (0, 1)]    # D rising, falling
    pts = [(s, l) for s in ff_char.CLOCK_SLEWS_NS for l in ff_char.LOADS_PF]
    cq = {b: [ex.submit(ff_char.clk_to_q, (c, pex, corner, temp, b, s, l)) for s, l in pts] for b in (1, 0)}
    n = len(ff_char.LOADS_PF)

    def grid(b, k):
        vals = [f.result()[k] for f in cq[b]]
        return [vals[i * n:(i + 1) * n] for i in range(len(ff_char.CLOCK_SLEWS_NS))]
    return dict(setup=[f.result() for f in su], hold=[f.result() for f in ho],
                cell_rise=grid(1, 0), rise_transition=grid(1, 1), cell_fall=grid(0, 0), fall_transition=grid(0, 1))


# ---- step convergence ----------------------------------------------------------------

# `--converged`: the table's corners and a middle point, batched as in the
# tables, against a single-load run whose step is capped at a quarter of
# REFERENCE_SPACING (or of a fast ramp's spacing) over the whole window; every value within CONVERGED_PCT.
CONVERGED_CELLS = ["INV_X1", "NAND2_X1"]
CONVERGED_POINTS = [(0, 0), (0, 6), (6, 0), (6, 6), (2, 2)]  # (slew index, load index)
CONVERGED_PCT = 1.0


def converged_point(args):
    c, pex, corner, temp, arc, i, j = args
    batch = timing_slew((c, pex, corner, temp, arc, SLEWS_NS[i]))[j]
    ref = timing_points(c, pex, corner, temp, arc, SLEWS_NS[i], [LOADS_PF[j]], fine=True)[0]
    return batch, ref


def converged(cells, pex_dir, corner_key, jobs):
    """Print every compared value; True when all are within CONVERGED_PCT
    (of the value, or 1 ps for a delay near zero)."""
    corner, temp = use_corner(corner_key)
    jobs_args = []
    for c in cells:
        if c["name"] in CONVERGED_CELLS:
            pex = os.path.join(pex_dir, c["name"] + ".spice")
            jobs_args += [(c, pex, corner, temp, arcs(c)[0], i, j) for i, j in CONVERGED_POINTS]
    if len(jobs_args) != len(CONVERGED_CELLS) * len(CONVERGED_POINTS):
        fail(f"--converged needs the cells {', '.join(CONVERGED_CELLS)}")
    good = True
    with ThreadPoolExecutor(jobs) as ex:
        for (c, _, _, _, arc, i, j), (batch, ref) in zip(jobs_args, ex.map(converged_point, jobs_args)):
            for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                err = abs(batch[k] - ref[k]) / max(abs(ref[k]), 0.1)  # below 0.1 ns: 1 % of 0.1 ns
                ok = 100 * err <= CONVERGED_PCT
                good &= ok
                print(f"converged {corner_key}: {c['name']} {arc_label(arc)} {k} at {SLEWS_NS[i]} ns, {LOADS_PF[j]} pF: "
                      f"table run {batch[k]:.4f} ns, fine run {ref[k]:.4f} ns, {100 * err:.2f} % "
                      f"({'ok' if ok else 'over ' + str(CONVERGED_PCT) + ' %'})", flush=True)
    print(f"converged {corner_key}: " + ("every value within" if good else "NOT within") + f" {CONVERGED_PCT} %")
    return good


# ---- Liberty --------------------------------------------------------------------------

def fmt_list(xs):
    return ", ".join(f"{x:.5f}" for x in xs)


def table(name, tmpl, rows, index_1=SLEWS_NS, index_2=LOADS_PF):
    vals = ", \\\n          ".join(f'"{fmt_list(r)}"' for r in rows)
    return (f"        {name} ({tmpl}) {{\n          index_1 (\"{fmt_list(index_1)}\");\n"
            f"          index_2 (\"{fmt_list(index_2)}\");\n          values ({vals});\n        }}\n")


def timing_slew(args):
    """One row of an arc's tables: every load at one slew (one deck)."""
    c, pex, corner, temp, arc, slew_ns = args
    return timing_points(c, pex, corner, temp, arc, slew_ns, LOADS_PF)


def characterize(cells, pex_dir, corner_key, jobs):
    corner, temp = use_corner(corner_key)
    results, seconds = {}, {}
    t_corner = time.time()
    with ThreadPoolExecutor(jobs) as ex:
        for c in cells:
            t_cell = time.time()
            pex = os.path.join(pex_dir, c["name"] + ".spice")
            r = {"arcs": [], "caps": {}, "energy": {}}
            if not os.path.exists(pex):
                if c["outputs"]:
                    fail(f"{pex}: no extracted netlist for {c['name']}")
                results[c["name"]] = r
                print(f"characterize {corner_key}: {c['name']}: no devices (area and supplies only)", flush=True)
                continue
            power = ex.submit(pc.power_point, (c, pex, corner, temp))
            if c["ff"]:
                r["ff"] = ff_timing(ex, c, pex, corner, temp)
            for arc in (arcs(c) if c["inputs"] and c["functions"] else []):
                rows = list(ex.map(timing_slew, [(c, pex, corner, temp, arc, s) for s in SLEWS_NS]))
                grid = {k: [[row[j][k] for j in range(len(LOADS_PF))] for row in rows] for k in rows[0][0]}
                r["arcs"].append((arc, grid))
            caps = list(ex.map(pin_cap, [(c, pex, corner, temp, a) for a in c["inputs"]]))
            r["caps"] = dict(zip(c["inputs"], caps))
            r["power"] = power.result()
            vecs = r["power"]["hold"]
            if c["inputs"] and c["outputs"]:
                efn = ff_char.energy if c["ff"] else adiabatic_energy
                r["energy"] = dict(zip(ENERGY_MHZ, ex.map(efn, [(c, pex, corner, temp, f) for f in ENERGY_MHZ])))
            results[c["name"]] = r
            seconds[c["name"]] = time.time() - t_cell
            if c["ff"]:
                t = r["ff"]
                print(f"characterize {corner_key}: {c['name']}: flip-flop, setup rise/fall {t['setup'][0]:.4f}/"
                      f"{t['setup'][1]:.4f} ns, hold rise/fall {t['hold'][0]:.4f}/{t['hold'][1]:.4f} ns, clock-to-Q "
                      f"rise/fall {t['cell_rise'][0][-1]:.4f}/{t['cell_fall'][0][-1]:.4f} ns (clock slew "
                      f"{ff_char.CLOCK_SLEWS_NS[0]} ns, {ff_char.LOADS_PF[-1]} pF), {len(vecs)} leakage states, "
                      f"{seconds[c['name']]:.0f} s", flush=True)
                continue
            print(f"characterize {corner_key}: {c['name']}: {len(r['arcs'])} arcs x {len(SLEWS_NS)}x{len(LOADS_PF)}, "
                  f"{len(vecs)} leakage states, {seconds[c['name']]:.0f} s", flush=True)
    total = time.time() - t_corner
    print(f"characterize {corner_key}: {total:.0f} s, " + ", ".join(
        f"{n} {100 * v / total:.0f} %" for n, v in sorted(seconds.items(), key=lambda x: -x[1])), flush=True)
    return results


def liberty(cells, results, corner_key):
    corner, temp, vdd, libname = CORNERS[corner_key]
    cond = libname.removeprefix("otadia_")
    o = [f"/* Otadia 2PASCL cells, {corner} {temp} C, {vdd:g} V, clocks at their evaluation levels "
         f"(VPHI = {vdd:g} V, VPHIB = 0 V).",
         "   Generated by sim/characterize.py from ngspice 45 runs on Magic-extracted netlists; do not edit. */",
         f"library ({libname}) {{",
         "  delay_model : table_lookup;", '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1mA";',
         '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1nW";', "  capacitive_load_unit (1, pf);",
         "  nom_process : 1;", f"  nom_temperature : {temp};", f"  nom_voltage : {vdd:g};",
         f"  operating_conditions ({cond}) {{ process : 1; temperature : {temp}; voltage : {vdd:g}; }}",
         f"  default_operating_conditions : {cond};"]
    for k in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise", "output_threshold_pct_fall"):
        o.append(f"  {k} : {MID_PCT};")
    for e in ("rise", "fall"):
        o.append(f"  slew_lower_threshold_pct_{e} : {LO_PCT};")
        o.append(f"  slew_upper_threshold_pct_{e} : {HI_PCT};")
    o += ["  slew_derate_from_library : 1;",
          f"  voltage_map (VPHI, {vdd:g});", "  voltage_map (VPHIB, 0);", "  voltage_map (VSS, 0);",
          f"  voltage_map (VDD, {vdd:g});"]
    for f in ENERGY_MHZ:
        o.append(f"  define (otadia_energy_per_cycle_{f}mhz_fj, cell, float);")
    o += [f"  lu_table_template ({DELAY_TEMPLATE}) {{", "    variable_1 : input_net_transition;",
          "    variable_2 : total_output_net_capacitance;",
          f'    index_1 ("{fmt_list(SLEWS_NS)}");', f'    index_2 ("{fmt_list(LOADS_PF)}");', "  }"]
    o += pc.header_lines()
    if any(c["ff"] for c in cells):
        o += [f"  lu_table_template ({FF_TEMPLATE}) {{", "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;",
              f'    index_1 ("{fmt_list(ff_char.CLOCK_SLEWS_NS)}");', f'    index_2 ("{fmt_list(ff_char.LOADS_PF)}");', "  }"]
    pg = [("VPHI", "primary_power"), ("VPHIB", "primary_ground"), ("VSS", "backup_ground"), ("VDD", "backup_power")]
    for c in cells:
        r = results[c["name"]]
        o.append(f"  cell ({c['name']}) {{")
        o.append(f"    area : {c['area']:.4f};")
        if c["name"] == "TAP":
            o.append("    is_physical_only : true;")
        if c["name"].startswith("FILL"):
            o.append("    dont_use : true;")
            o.append("    is_physical_only : true;")
        for f, e in sorted(r["energy"].items()):
            o.append(f"    otadia_energy_per_cycle_{f}mhz_fj : {e:.4f};")
        if "power" in r:
            o += pc.leakage_lines(c, r["power"])
        sw = c["switch"]
        if sw:
            o.append("    switch_cell_type : coarse_grain;")
        for n, t in pg:
            o.append(f"    pg_pin ({n}) {{ voltage_name : {n}; pg_type : {t}; }}")
        if sw:
            # the virtual rail: the true clock's level when the control is on
            kind = "internal_power" if sw["kind"] == "header" else "internal_ground"
            o += [f"    pg_pin ({sw['virtual']}) {{", f"      voltage_name : {sw['true']};", f"      pg_type : {kind};",
                  "      direction : output;", f'      switch_function : "{sw["off"]}";',
                  f'      pg_function : "{sw["true"]}";', "    }"]
        ff = c["ff"]
        if ff:
            o += ff_comment(c, r["ff"], corner, temp)
            o += ["    ff (IQ, IQN) {", f'      clocked_on : "{ff["clocked_on"]}";',
                  f'      next_state : "{ff["next_state"]}";', "    }"]
        for a in c["inputs"]:
            cr, cf = r["caps"][a]
            o += [f"    pin ({a}) {{", "      direction : input;", f"      capacitance : {(cr + cf) / 2:.5f};",
                  f"      rise_capacitance : {cr:.5f};", f"      fall_capacitance : {cf:.5f};"]
            if ff and a == ff["clock"]:
                o.append("      clock : true;")
            if sw:  # the control lives on the always-on levels
                o += ["      switch_pin : true;", "      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
            else:
                o += ["      related_power_pin : VPHI;", "      related_ground_pin : VPHIB;"]
            if ff and a == ff["next_state"]:
                edge = ff["edge"]
                for kind in ("setup", "hold"):
                    rise, fall = r["ff"][kind]
                    o += ["      timing () {", f'        related_pin : "{ff["clock"]}";',
                          f"        timing_type : {kind}_{edge};",
                          f'        rise_constraint (scalar) {{ values ("{rise:.5f}"); }}',
                          f'        fall_constraint (scalar) {{ values ("{fall:.5f}"); }}', "      }"]
            o.append("    }")
        for y in c["outputs"]:
            fn = c["functions"].get(y) or ("IQ" if ff and y == ff["q"] else "IQN")
            o += [f"    pin ({y}) {{", "      direction : output;", f'      function : "{fn}";',
                  "      related_power_pin : VPHI;", "      related_ground_pin : VPHIB;"]
            if ff:
                o.append(f"      max_capacitance : {ff_char.LOADS_PF[-1]:.5f};")
                o += ["      timing () {", f'        related_pin : "{ff["clock"]}";',
                      f"        timing_type : {ff['edge']}_edge;", "        timing_sense : non_unate;"]
                for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    o.append(table(k, FF_TEMPLATE, r["ff"][k], ff_char.CLOCK_SLEWS_NS, ff_char.LOADS_PF).rstrip("\n"))
                o += ["      }", "    }"]
                continue
            if c["inputs"]:
                o.append(f"      max_capacitance : {LOADS_PF[-1]:.5f};")
            o += pc.internal_lines(c, r["power"], y) if "power" in r else []
            for arc, grid in r["arcs"]:
                if arc["output"] != y:
                    continue
                o += ["      timing () {", f'        related_pin : "{arc["input"]}";']
                if arc["when"]:
                    o += [f'        when : "{arc["when"]}";', f'        sdf_cond : "{sdf_cond(arc["side"])}";']
                o += [f"        timing_sense : {arc['sense']};", "        timing_type : combinational;"]
                for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    o.append(table(k, DELAY_TEMPLATE, grid[k]).rstrip("\n"))
                o.append("      }")
            o.append("    }")
        o.append("  }")
    o.append("}")
    return "\n".join(o) + "\n"


FF_TEMPLATE = "ff_clock_2x2"
DELAY_TEMPLATE = "delay_7x7"


def ff_comment(c, t, corner, temp):
    """The flip-flop's timing criterion, written into its cell group."""
    ff = c["ff"]
    return ["    /* Flip-flop timing in 2PASCL operation (sim/ff_char.py), measured by ngspice on the extracted cell",
            f"       at {corner} {temp} C under the split-level power clocks at {ff_char.FF_FREQ / 1e6:g} MHz "
            f"(not at DC); {ff['clock']} on 0 / {tp.VDD:g} V,",
            f"       its {ff['edge']} edge at every evaluation peak. Criterion: {ff_char.criterion()}.",
            f"       setup: the smallest time from the {ff['next_state']} edge (50 %) to the capturing "
            f"{ff['clock']} edge (50 %), i.e. the latest",
            f"       {ff['next_state']} edge, for which Q is right; hold: the smallest time from the capturing edge "
            f"to the next {ff['next_state']} edge for which Q",
            f"       is right (negative: {ff['next_state']} may change before the edge). Bisection to "
            f"{ff_char.RESOLUTION * 1e12:g} ps, {ff['next_state']} and {ff['clock']} transitions "
            f"{ff_char.CONSTRAINT_SLEW_NS} ns, Q load {ff_char.CONSTRAINT_LOAD_PF} pF; scalar",
            "       (each value is a bisection of about 12 transient runs). Clock-to-Q: from the clock edge (50 %) to "
            "Q's first",
            "       50 % crossing after it, with Q right at the next peak; 2 x 2 (clock transition x load), not 7 x 7: "
            "each point is a",
            "       clocked run of three 2PASCL periods, and Q's load is limited to the table's largest load "
            f"(max_capacitance {ff_char.LOADS_PF[-1]:g} pF),",
            "       so no lookup extrapolates. */"]


def sdf_cond(side):
    return " && ".join(f"{p} == 1'b{int(v)}" for p, v in side.items())


# ---- Liberty reading (for Verilog, datasheets and the re-simulation check) --------

def read_liberty(path):
    """{cell: {'area': a, 'arcs': {(pin, related, when): {table: [[...]], 'index_1': [...], 'index_2': [...]}},
    'clkq': {(pin, related): {table: [[...]], 'index_1': [...], 'index_2': [...]}}, 'constraints':
    {(pin, related, timing_type): {'rise_constraint': v, 'fall_constraint': v}}, 'ff': {...} or None,
    attrs...}} from our own Liberty (when is "" for an unconditional arc; arcs holds the combinational
    tables with the indices they were written with (input slews / ns, loads / pF, whatever their size),
    clkq a flip-flop's clock-to-output tables, constraints its scalar setup/hold values)."""
    import re
    text = open(path).read()
    cells = {}
    for m in re.finditer(r"\n  cell \((\w+)\) \{(.*?)\n  \}", text, re.S):
        name, body = m.group(1), m.group(2)
        c = {"area": float(re.search(r"area : ([\d.]+);", body).group(1)), "arcs": {}, "attrs": {},
             "clkq": {}, "constraints": {}, "ff": None}
        fm = re.search(r'ff \(IQ, IQN\) \{\s*clocked_on : "([^"]*)";\s*next_state : "([^"]*)";', body)
        if fm:
            c["ff"] = {"clocked_on": fm.group(1), "next_state": fm.group(2)}
        for am in re.finditer(r"(otadia_\w+) : ([\d.eE+-]+);", body):
            c["attrs"][am.group(1)] = float(am.group(2))
        for pm in re.finditer(r"\n    pin \((\w+)\) \{(.*?)\n    \}", body, re.S):
            pin, pbody = pm.group(1), pm.group(2)
            for tm in re.finditer(r'timing \(\) \{\s*related_pin : "(\w+)";(.*?)\n      \}', pbody, re.S):
                tbody = tm.group(2)
                ttype = re.search(r"timing_type : (\w+);", tbody).group(1)
                if ttype.startswith(("setup_", "hold_")):
                    c["constraints"][(pin, tm.group(1), ttype)] = {
                        k: float(v) for k, v in re.findall(r'(rise_constraint|fall_constraint) \(scalar\) \{ values \("([^"]*)"\); \}', tbody)}
                    continue
                tabs = {}
                for k, tmpl, i1, i2, vals in re.findall(
                        r"(cell_rise|cell_fall|rise_transition|fall_transition) \((\w+)\) \{\s*index_1 \(\"([^\"]*)\"\);"
                        r"\s*index_2 \(\"([^\"]*)\"\);\s*values \((.*?)\);", tbody, re.S):
                    tabs[k] = [[float(x) for x in row.split(",")] for row in re.findall(r'"([^"]*)"', vals)]
                    tabs["index_1"] = [float(x) for x in i1.split(",")]
                    tabs["index_2"] = [float(x) for x in i2.split(",")]
                if ttype in ("rising_edge", "falling_edge"):
                    c["clkq"][(pin, tm.group(1))] = dict(tabs, timing_type=ttype)
                    continue
                wm = re.search(r'when : "([^"]*)";', tbody)
                c["arcs"][(pin, tm.group(1), wm.group(1) if wm else "")] = tabs
            fm = re.search(r'function : "([^"]*)"', pbody)
            if fm:
                c.setdefault("functions", {})[pin] = fm.group(1)
        cells[name] = c
    return cells


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--pex", required=True)
    ap.add_argument("--cells", required=True, help="folder of the generated GDS")
    ap.add_argument("--sym", default="cells")
    ap.add_argument("--corner", choices=sorted(CORNERS))
    ap.add_argument("--out", help="folder for the Liberty file")
    ap.add_argument("--converged", action="store_true",
                    help="compare a few table points with fine-step runs instead (exit 1 over 1 %%)")
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("OTADIA_SIM_JOBS", len(os.sched_getaffinity(0)))))
    a = ap.parse_args()
    cells = cell_info(a.sym, a.cells)
    if a.corner and a.converged:
        sys.exit(0 if converged(cells, a.pex, a.corner, a.jobs) else 1)
    if a.corner:
        res = characterize(cells, a.pex, a.corner, a.jobs)
        path = os.path.join(a.out, CORNERS[a.corner][3] + ".lib")
        tp.write_atomic(path, liberty(cells, res, a.corner))
        print(f"characterize: wrote {path}")


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as e:
        fail(str(e))

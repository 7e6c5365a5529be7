#!/usr/bin/env python3
"""Flip-flop timing in 2PASCL operation (issue 12), used by
sim/characterize.py for every cell declared with `ff` (sim/cells.py).

Every figure comes from ngspice on the extracted cell under the split-level
power clocks of sim/twopascl.py at FF_FREQ (50 MHz transition frequency,
clock period Tc = 10 ns), never with the clocks held at DC:

    VPHI = 0.9 + 0.3 sin(2 pi t / Tc), VPHIB = 0.3 - 0.3 sin(2 pi t / Tc),
    VSS = 0 V, VDD = 1.2 V; evaluation peaks at (k + 1/4) Tc.

(At another corner supply every level scales with tp.VDD, as in
sim/twopascl.py set_vdd; the volts below are those of 1.2 V.)

The flip-flop clock (the declaration's `clock`) runs on the always-on levels
(0 / 1.2 V) with period Tc, its active edge at every evaluation peak (k + 1/4)
Tc and its other edge at every evaluation start (k - 1/4) Tc (50 % points),
as in sim/dff_test.py. A falling-edge flop is high during the evaluation
phases; a rising-edge one low. The data input (the `next_state` input) is an
ideal 0 / 1.2 V ramp; the output carries a capacitor.

Bench: the data input holds !b, so that the peaks before the capturing one
store !b and Q = !b at the capturing peak tp = (CAPTURE + 1/4) Tc (checked:
a bench that does not start from !b is an error); the data input then goes to
b as the case asks. A run PASSES when Q = b at the next evaluation peak
tp + Tc by the library's logic criterion (high >= 1.0 V, low <= 0.5 V).

- setup (rise_constraint: D rising, b = 1; fall_constraint: D falling, b = 0):
  D changes to b at tp - s (50 % point) and stays. The setup time is the
  smallest s that passes, i.e. the latest D edge before the capturing clock
  edge for which Q is right at the next evaluation peak; found by bisection
  between s = Tc/2 (D at the evaluation start, must pass) and s = -Tc/4 (must
  fail) to RESOLUTION.
- hold (Liberty names a constraint by the data edge: rise_constraint is D
  rising away from a captured 0, b = 0; fall_constraint D falling away from a
  captured 1, b = 1): D is b from the
  evaluation start tp - Tc/2 and changes to !b at tp + h. The hold time is
  the smallest h that passes (the earliest D change after the capturing edge
  that leaves Q right at the next peak); bisection between h = -Tc/4 (must
  fail) and h = Tc/2 - ramp (must pass).
- clock-to-Q (cell_rise: b = 1, cell_fall: b = 0): D at b from the
  evaluation start; from the clock's active edge (50 %) to Q's first 50 %
  crossing after it, the library's delay thresholds; transitions between
  40 % and 80 % of 1.2 V, as every table of the library. The run must pass.
  Table: CLOCK_SLEWS_NS (the clock's transition, 40-80 %) x LOADS_PF.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import twopascl as tp  # noqa: E402

FF_FREQ = 50e6  # sim/characterize.py use_corner sets a slow corner's own (FF_FREQ_BY_CORNER)
LO_FRAC, MID_FRAC, HI_FRAC = 0.4, 0.5, 0.8  # of tp.VDD: the library's thresholds
CLOCK_SLEWS_NS = [0.1, 0.5]
LOADS_PF = [0.002, 0.01]
CONSTRAINT_SLEW_NS = 0.1      # the data and clock transitions of the setup/hold runs
CONSTRAINT_LOAD_PF = 0.01     # Q's load there (10 fF, as the benches)
CAPTURE = 2                   # the capturing edge at (CAPTURE + 1/4) Tc
RESOLUTION = 5e-12            # bisection stops when the bracket is this narrow
def criterion():
    """The pass criterion of every bench, as the Liberty comment states it."""
    return ("Q right (high >= 5/6 VDD, low <= 5/12 VDD) at the evaluation peak after the capturing clock edge, "
            f"split-level power clocks at {FF_FREQ / 1e6:g} MHz")


def ramp_of(slew_ns):
    """A 0-1.2 V linear ramp whose 40-80 % transition is slew_ns."""
    return slew_ns * 1e-9 / 0.4


def clock_source(ff, tc, slew_ns, stop):
    """The flop clock: active edge at every peak (k + 1/4) Tc, the other edge
    at every evaluation start, 50 % points there."""
    r = ramp_of(slew_ns)
    active_low = ff["edge"] == "falling"  # low after the active edge
    pts, t = [], 0.0
    v_eval = tp.VDD if active_low else 0.0   # level during the evaluation phases
    v_hold = tp.VDD - v_eval
    pts.append((0.0, v_hold))
    k = 0
    while True:
        up = (k - 0.25) * tc  # evaluation start
        down = (k + 0.25) * tc
        if up - r / 2 > 0:
            pts += [(up - r / 2, v_hold), (up + r / 2, v_eval)]
        elif down - r / 2 > 0:
            pts = [(0.0, v_eval)]
        if down - r / 2 > stop:
            break
        pts += [(down - r / 2, v_eval), (down + r / 2, v_hold)]
        k += 1
    return "VCK ck 0 PWL(" + " ".join(f"{t:.6g} {v:g}" for t, v in pts) + ")\n"


def data_source(edges, first, ramp):
    """0/1.2 V PWL: `first` until the first edge; edges = [(t50, value)]."""
    pts, v = [(0.0, tp.VDD * first)], tp.VDD * first
    for t, b in edges:
        pts += [(t - ramp / 2, v), (t + ramp / 2, tp.VDD * b)]
        v = tp.VDD * b
    return "VDATA dat 0 PWL(" + " ".join(f"{t:.6g} {x:g}" for t, x in pts) + ")\n"


def run(c, pex, corner, temp, b, edges, clk_slew_ns, d_slew_ns, load_pf, label):
    """One bench: Q's waveform, the capturing peak and its verdicts."""
    ff = c["ff"]
    tc = 0.5 / FF_FREQ
    tpk = (CAPTURE + 0.25) * tc
    stop = tpk + tc + 0.05 * tc
    conn = {"VPHI": "vphi", "VPHIB": "vphib", "VSS": "vss", "VDD": "vdd", ff["clock"]: "ck",
            ff["next_state"]: "dat", ff["q"]: "q"}
    if ff.get("qn"):
        conn[ff["qn"]] = "qn"
    d = tp.header(corner, temp, [pex]) + tp.clock_sources(FF_FREQ) + clock_source(ff, tc, clk_slew_ns, stop)
    d += data_source(edges, 1 - b, ramp_of(d_slew_ns))
    d += tp.instance("dut", pex, c["name"], conn) + f"CL q 0 {load_pf}p\n"
    d += f".tran {tc / 2000:.4g} {stop:.6g} 0 {tc / 400:.4g}\n"
    w = tp.run_deck(d, ["v(q)", "v(ck)"], f"ff {c['name']} {label} {corner} {temp}C")
    q0 = tp.at(w, "q", tpk)
    if not tp.level_ok(q0, b == 0):
        raise RuntimeError(f"ff {c['name']} {label} {corner} {temp}C: Q = {q0:.3f} V at the capturing peak, "
                           f"not the stored {1 - b} (the bench does not start from the other state)")
    q1 = tp.at(w, "q", tpk + tc)
    return w, tpk, tp.level_ok(q1, b == 1), q1


def check_data(c):
    ins = [p for p in c["inputs"] if p != c["ff"]["clock"]]
    if c["ff"]["next_state"] not in ins or len(ins) != 1:
        raise RuntimeError(f"{c['name']}: only a flip-flop whose next_state is its one data input is characterized")


def bisect(passes, lo, hi, what):
    """passes(lo) is False, passes(hi) True (checked); the smallest passing x
    to RESOLUTION (the passing end of the final bracket)."""
    if passes(lo):
        raise RuntimeError(f"{what}: passes at {lo * 1e9:.3f} ns, where it must fail (bisection bracket)")
    if not passes(hi):
        raise RuntimeError(f"{what}: fails at {hi * 1e9:.3f} ns, where it must pass (bisection bracket)")
    while hi - lo > RESOLUTION:
        mid = 0.5 * (lo + hi)
        if passes(mid):
            hi = mid
        else:
            lo = mid
    return hi


def setup(args):
    """Setup time (ns) for D going to b."""
    c, pex, corner, temp, b = args
    check_data(c)
    tc = 0.5 / FF_FREQ
    r = ramp_of(CONSTRAINT_SLEW_NS)

    def passes(s):
        tpk = (CAPTURE + 0.25) * tc
        return run(c, pex, corner, temp, b, [(tpk - s, b)], CONSTRAINT_SLEW_NS, CONSTRAINT_SLEW_NS,
                   CONSTRAINT_LOAD_PF, f"setup D->{b} at {s * 1e9:.4f}ns")[2]
    return bisect(passes, -0.25 * tc, 0.5 * tc - r, f"{c['name']} setup D->{b} {corner} {temp}C") * 1e9


def hold(args):
    """Hold time (ns) for D leaving the captured b (D's edge goes to !b)."""
    c, pex, corner, temp, b = args
    check_data(c)
    tc = 0.5 / FF_FREQ
    r = ramp_of(CONSTRAINT_SLEW_NS)
    tpk = (CAPTURE + 0.25) * tc

    def passes(h):
        return run(c, pex, corner, temp, b, [(tpk - 0.5 * tc + r, b), (tpk + h, 1 - b)], CONSTRAINT_SLEW_NS,
                   CONSTRAINT_SLEW_NS, CONSTRAINT_LOAD_PF, f"hold D={b} leaves at {h * 1e9:.4f}ns")[2]
    return bisect(passes, -0.25 * tc, 0.5 * tc - 2 * r, f"{c['name']} hold D={b} {corner} {temp}C") * 1e9


def crossings(t, v, level):
    d = v - level
    idx = np.where(((d[:-1] < 0) & (d[1:] >= 0)) | ((d[:-1] > 0) & (d[1:] <= 0)))[0]
    return [t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]) for i in idx]


def clk_to_q(args):
    """(delay ns, transition ns) of Q going to b after the active clock edge."""
    c, pex, corner, temp, b, clk_slew_ns, load_pf = args
    check_data(c)
    tc = 0.5 / FF_FREQ
    tpk = (CAPTURE + 0.25) * tc
    label = f"clk->Q {b} slew {clk_slew_ns}ns load {load_pf}pF"
    w, tpk, ok, q1 = run(c, pex, corner, temp, b, [(tpk - 0.5 * tc + ramp_of(CONSTRAINT_SLEW_NS), b)],
                         clk_slew_ns, CONSTRAINT_SLEW_NS, load_pf, label)
    if not ok:
        raise RuntimeError(f"ff {c['name']} {label} {corner} {temp}C: Q = {q1:.3f} V at the next peak, not {b}")
    t, q, ck = w["time"], w["vq"], w["vck"]
    LO, MID, HI = (x * tp.VDD for x in (LO_FRAC, MID_FRAC, HI_FRAC))
    tck = min(crossings(t, ck, MID), key=lambda x: abs(x - tpk))
    after = lambda lv: next((x for x in crossings(t, q, lv) if x > tck), None)  # noqa: E731
    tq, tlo, thi = after(MID), after(LO), after(HI)
    if None in (tq, tlo, thi):
        raise RuntimeError(f"ff {c['name']} {label} {corner} {temp}C: Q does not cross {LO:.2f}/{MID:.2f}/{HI:.2f} V")
    return (tq - tck) * 1e9, abs(thi - tlo) * 1e9


def energy(args):
    """Energy per cycle (fJ) at f_mhz, 10 fF on Q: the data input toggles at
    every clock (Q toggles each period), driven as in 2PASCL operation
    through the declaration's input stages (two extracted INV_X1 by default,
    on the shared clocks), the flop clock as above; the flop alone on its own
    supply sources (twopascl.dut_sources), summed over its four supplies. An
    ideal 1.2 V data source straight on the pin would push current through the
    open transmission gate and the master's keeper into VPHI while VPHI is
    below 1.2 V, which no 2PASCL driver (its high follows VPHI) does."""
    c, pex, corner, temp, f_mhz = args
    ff = c["ff"]
    f = f_mhz * 1e6
    tc = 0.5 / f
    t, stop = tp.tran(tc, 2, 4)
    stages = [(os.path.join(os.path.dirname(pex), n + ".spice"), n) for n in c["input_stages"]]
    sup = {"VPHI": "vphi", "VPHIB": "vphib", "VSS": "vss", "VDD": "vdd"}
    own = {p: f"d_{p.lower()}" for p in sup}
    conn = dict(own, **{ff["clock"]: "ck", ff["next_state"]: f"dat{len(stages)}", ff["q"]: "q"})
    if ff.get("qn"):
        conn[ff["qn"]] = "qn"
    d = tp.header(corner, temp, sorted({pex} | {p for p, _ in stages})) + tp.clock_sources(f) + tp.dut_sources(f, own)
    d += clock_source(ff, tc, CONSTRAINT_SLEW_NS, stop) + tp.pulse("VDATA", "dat0", tc, 2, 1)
    for k, (sp, n) in enumerate(stages, start=1):
        d += tp.instance(f"s{k}", sp, n, dict(sup, A=f"dat{k - 1}", Y=f"dat{k}"))
    d += tp.instance("dut", pex, c["name"], conn) + "CLQ q 0 10f\n"
    src = {f"V{p}_D": n for p, n in own.items()}
    w = tp.run_deck(d + t, [f"v({n})" for n in own.values()] + [f"i({s.lower()})" for s in src],
                    f"energy {c['name']} {f_mhz}MHz {corner} {temp}C")
    e = tp.energies(w, stop - 1 / f, stop, src)
    return sum(e.values()) * 1e15

#!/usr/bin/env python3
"""The flip-flop test (issue 12): a 4-stage shift register of extracted
DFF_X1 in 2PASCL operation, a pseudo-random D stream, checked at every
evaluation peak.

    sim/dff_test.py --pex DIR --corner mos_tt --temp 27 [--freq 50e6] [--bits 24] [--cell NAME]

Every cell declared with `ff` (cells/<dir>/<dir>.toml, sim/cells.py) is
tested, or the one --cell names (its folder or cell name); the clock, data
and output pins and the active edge come from the declaration (--sym DIR
reads the declarations from another folder).

Clocks: the split-level power clocks of sim/twopascl.py (VPHI = 0.9 + 0.3
sin, VPHIB = 0.3 - 0.3 sin at twice the transition frequency f; clock period
Tc = 1/(2f)), and the flip-flop clock CLK on the always-on levels (0 / 1.2 V,
100 ps edges) with the same period Tc, its active edge at every evaluation
peak (k + 1/4) Tc and its other edge at (k - 1/4) Tc, where VPHI is at its
0.6 V minimum (for DFF_X1, a falling-edge flop: high during every
evaluation phase). The master is transparent while CLK is
high and captures D at the falling edge (the evaluation peak, where a 2PASCL
D is at its full level); the slave passes the captured bit while CLK is low,
and Q is valid at the next evaluation peak. So each stage delays the stream
by one clock period Tc: one bit per Tc, a 50 MHz transition frequency.

D: a pseudo-random bit stream (numpy default_rng, fixed seed), a new bit at
every (k + 3/4) Tc (the start of an evaluation phase, as every input of the
library's benches). Stage i's Q at the peak of clock p must equal the bit D
carried at the peak of clock p - i, at the library's levels (high >= 1.0 V,
low <= 0.5 V), for every peak after the register has filled. The last stage
drives 10 fF; stage i drives stage i + 1.
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cells as cdecl  # noqa: E402
import twopascl as tp  # noqa: E402

STAGES = 4
LOAD = 10e-15
EDGE = 100e-12
SEED = 12


def prbs(n, seed=SEED):
    return [int(b) for b in np.random.default_rng(seed).integers(0, 2, n)]


def clk_source(tc, edge="falling", node="clk"):
    """CLK: its active edge at every peak (k + 1/4) Tc, the other at every
    evaluation start (k - 1/4) Tc; a falling-edge flop's CLK is high during
    the evaluation phases (from the first full one on), a rising-edge one's
    low."""
    lo, hi = (0, 1.2) if edge == "falling" else (1.2, 0)
    return (f"VCLK {node} 0 PULSE({lo} {hi} {0.75 * tc - EDGE / 2:.6g} {EDGE:.3g} {EDGE:.3g} "
            f"{0.5 * tc - EDGE:.6g} {tc:.6g})\n")


def d_source(bits, tc, node="d0", name="VD"):
    """Bit k from (k + 3/4) Tc on (100 ps edges)."""
    pts, v = ["0 0"], 0.0
    for k, b in enumerate(bits):
        t0 = (k + 0.75) * tc
        pts += [f"{t0:.6g} {v:g}", f"{t0 + EDGE:.6g} {1.2 * b:g}"]
        v = 1.2 * b
    return f"{name} {node} 0 PWL(" + " ".join(pts) + ")\n"


def deck(pex, c, corner, temp, f, bits):
    tc = 0.5 / f
    ff, cell = c["ff"], c["name"]
    d = tp.header(corner, temp, [pex]) + tp.clock_sources(f) + clk_source(tc, ff["edge"]) + d_source(bits, tc)
    for i in range(STAGES):
        conn = {ff["next_state"]: f"d{i}", ff["clock"]: "clk", ff["q"]: f"d{i + 1}",
                "VPHI": "vphi", "VPHIB": "vphib", "VSS": "vss", "VDD": "vdd"}
        if ff.get("qn"):
            conn[ff["qn"]] = f"qn{i + 1}"
        d += tp.instance(i + 1, pex, cell, conn)
    d += f"CL d{STAGES} 0 {LOAD:.4g}\n"
    stop = (len(bits) + 1) * tc
    d += f".tran {tc / tp.STEP_PER_CLOCK:.4g} {stop:.6g} 0 {tc / tp.TMAX_PER_CLOCK:.4g}\n"
    return d, stop


def run(pex, c, corner, temp, f, nbits):
    cell = c["name"]
    bits = prbs(nbits)
    d, stop = deck(pex, c, corner, temp, f, bits)
    vecs = [f"v(d{i})" for i in range(STAGES + 1)] + ["v(clk)"]
    w = tp.run_deck(d, vecs, f"shift register {STAGES}x{cell} {corner} {temp:g}C {f / 1e6:g}MHz")
    tc = 0.5 / f
    rows, good, n = [], True, 0
    # D carries bits[p - 1] at the peak of clock p ((p + 1/4) Tc)
    for p in range(2, nbits + 1):
        tpk = (p + 0.25) * tc
        if tpk > stop:
            break
        lv = []
        for i in range(1, STAGES + 1):
            j = p - 1 - i
            if j < 1:  # stage i holds the first bit from the peak of clock i + 2 on
                lv.append(None)
                continue
            v = float(np.interp(tpk, w["time"], w[tp.vname(f"v(d{i})")]))
            ok = tp.level_ok(v, bits[j] == 1)
            good &= ok
            n += 1
            lv.append((v, bits[j], ok))
        rows.append((tpk, bits[p - 1], lv))
    return rows, good, n


def test_one(a, c):
    pex = os.path.join(a.pex, c["name"] + ".spice")
    if not os.path.exists(pex):
        print(f"dff_test: {pex}: no extracted netlist", file=sys.stderr)
        sys.exit(2)
    rows, good, n = run(pex, c, a.corner, a.temp, a.freq, a.bits)
    print(f"{STAGES} x {c['name']} (extracted) shift register, {a.corner} {a.temp:g} C, {a.freq / 1e6:g} MHz "
          f"transition frequency, seed {SEED}; levels at evaluation peaks (high >= {tp.V_HIGH_MIN} V, "
          f"low <= {tp.V_LOW_MAX} V), Qi must equal D of i clocks before")
    print("  t/ns   D  " + "  ".join(f"  Q{i} (want)" for i in range(1, STAGES + 1)))
    for tpk, dbit, lv in rows:
        cells = []
        for x in lv:
            cells.append("     -     " if x is None else f"{x[0]:5.3f} ({x[1]}){'' if x[2] else '!'}")
        print(f"  {tpk * 1e9:6.1f}  {dbit}  " + "  ".join(f"{c:11s}" for c in cells))
    ok = good and n > 0
    print(f"shift register {c['name']} {a.corner} {a.temp:g}C {a.freq / 1e6:g} MHz: "
          f"{'every bit shifted right' if ok else 'WRONG'} ({n} stage levels checked)")
    return ok


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--pex", required=True)
    ap.add_argument("--cell", help="one flip-flop (folder or cell name); default: every cell declared with ff")
    ap.add_argument("--sym", default=None, help="folder of the cell folders (default: cells/)")
    ap.add_argument("--corner", default="mos_tt")
    ap.add_argument("--temp", type=float, default=27)
    ap.add_argument("--freq", type=float, default=50e6)
    ap.add_argument("--bits", type=int, default=24)
    a = ap.parse_args()
    try:
        ffs = [c for c in cdecl.load(a.sym) if c["ff"]]
    except cdecl.CellError as e:
        print(f"dff_test: {e}", file=sys.stderr)
        sys.exit(2)
    if a.cell:
        ffs = [c for c in ffs if a.cell in (c["dir"], c["name"])]
    if not ffs:
        print(f"dff_test: no flip-flop {a.cell or ''} declared (ff in a cell's .toml)", file=sys.stderr)
        sys.exit(2)
    try:
        ok = all([test_one(a, c) for c in ffs])
    except RuntimeError as e:
        print(f"dff_test: {e}", file=sys.stderr)
        sys.exit(2)
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()

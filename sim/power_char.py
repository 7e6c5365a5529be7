#!/usr/bin/env python3
"""Power views of the 2PASCL cells: Liberty `leakage_power` and
`internal_power` characterized under the split-level power clocks (never at
DC), used by sim/characterize.py.

2PASCL energy per clock has two parts:
  - E_hold(state): the energy per clock with every input held (the output and
    internal nodes follow the power clocks every clock even when the logic
    value holds). It does not depend on activity, so it is a power at the
    library's rated transition frequency RATED_MHZ: leakage_power (nW) per
    input state = E_hold(state) / Tc, Tc = 1 / (2 f) the power-clock period.
  - the per-transition part: internal_power per arc, energy per output
    transition over the output load: the energy of the clock in which the
    output changes, less E_hold of the state it changes to (that clock's
    hold share, already in leakage_power), less 1/2 C VDD^2 (OpenSTA adds
    that as switching power on every toggle of the net, C its pin and wire
    capacitance, VDD the voltage_map of the output's related power pin); the
    three add up to the measured clock again, so nothing is counted twice.
    What 2PASCL recovers of the load's 1/2 C VDD^2 makes the table fall with
    load and go negative at large loads: the sum, not each term, is the
    energy.

Energy = the integral of -v*i of EVERY supply of the cell (VPHI, VPHIB, VSS,
VDD), each instance on its own four sources, integrated inside ngspice
(twopascl.energy_meters). All instances of a cell (one per held state and one
per arc and load, each with its own supplies and input drivers) sit in one
deck: one model load per cell and corner.

Inputs are driven as in a 2PASCL block: each input through two extracted
INV_X1 on the shared clocks (their energy is not the cell's; a power
switch's control and a flip-flop's clock, on the always-on 0 / VDD levels,
straight from the source), from an ideal
0/VDD source that toggles at every clock for the toggling input and is held
for the others. A held 2PASCL high follows VPHI rather than sitting at VDD:
an ideal VDD on an input would hold its pMOS off and push no current through
it, which the cell never sees in a block (sim/ff_char.py's energy argues the
same for the flip-flop). The block's primary inputs are ideal sources in
sim/block_tran.py (a caveat printed by the power report).

The load index is the total output net capacitance (1-D). The energy of a
transition also depends on how late its input arrives on the evaluation ramp
(the logic depth in front of the cell within one evaluation phase:
depth_sweep, printed in reports/block_power.md), which no Liberty index
carries (an input-transition index would not help: the DC-clock timing view
does not grow a slew with depth); the tables are at depth 2, the two INV_X1.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import twopascl as tp  # noqa: E402

RATED_MHZ = 50
POWER_LOADS_PF = [0.001, 0.003, 0.01, 0.02]   # up to the outputs' max_capacitance
HOLD_LOAD_PF = 0.003          # the load of a held output (a fanout of one or two and a short wire)
SETTLE_CLOCKS = 4             # clocks before the measured ones
SUPPLY_PORTS = ("VPHI", "VPHIB", "VSS", "VDD")
POWER_TEMPLATE = "power_load_4"


def _ch():
    import characterize  # late: characterize imports this module
    return characterize


def states(c):
    return [{p: bool(k >> i & 1) for i, p in enumerate(c["inputs"])} for k in range(2 ** len(c["inputs"]))]


def bench(c, pex, corner, temp, instances):
    """One deck, one instance per entry of `instances` ({'key', 'held': {pin: 0/1},
    'toggle': pin or None, 'load': pF}); returns {key: (E of clock SETTLE_CLOCKS,
    E of clock SETTLE_CLOCKS + 1)} in fJ, each over all four supplies of that
    instance. The toggling input is low in the first measured clock and high
    in the second; a clock runs from (k - 1/4) Tc to (k + 3/4) Tc (input edge
    to input edge, one evaluation and one recovery)."""
    f = RATED_MHZ * 1e6
    tc = 0.5 / f
    inv = os.path.join(os.path.dirname(pex), "INV_X1.spice")
    d = tp.header(corner, temp, sorted({pex, inv}), reltol=1e-4) + tp.clock_sources(f)
    d += f"VHI hi 0 {tp.VDD:g}\nVLO lo 0 0\n" + tp.pulse("VTOG", "tog", tc, 2, 1)
    meters = {}
    always_on = set(c["inputs"]) if c.get("switch") else {c["ff"]["clock"]} if c.get("ff") else set()
    shared = {"VPHI": "vphi", "VPHIB": "vphib", "VSS": "vss", "VDD": "vdd"}
    for k, inst in enumerate(instances):
        own = {p: f"{p.lower()}_{k}" for p in SUPPLY_PORTS}
        d += tp.dut_sources(f, own, suffix=f"_{k}")
        meters.update({f"V{p}_{k}": n for p, n in own.items()})
        drive = {}
        for p in c["inputs"]:
            src = "tog" if p == inst["toggle"] else ("hi" if inst["held"][p] else "lo")
            if p in always_on:  # a switch's control, a flip-flop's clock: on the 0 / VDD levels
                drive[p] = src
                continue
            d += tp.instance(f"a{k}_{p}", inv, "INV_X1", dict(shared, A=src, Y=f"m{k}_{p}"))
            d += tp.instance(f"b{k}_{p}", inv, "INV_X1", dict(shared, A=f"m{k}_{p}", Y=f"x{k}_{p}"))
            drive[p] = f"x{k}_{p}"
        for o in c["outputs"]:
            drive[o] = f"y{k}_{o.lower()}"
            d += f"CL{k}_{o} y{k}_{o.lower()} 0 {inst['load']:g}p\n"
        for p in _ch().cdecl.off_rail_pins(c) + [p for p, kind in c["pins"] if kind == "inout"]:
            drive[p] = f"io{k}_{p.lower()}"  # a switch's virtual rail: its own node, unloaded
        d += tp.instance(f"dut{k}", pex, c["name"], dict(own, **drive))
    lines, vecs = tp.energy_meters(meters)
    stop = (SETTLE_CLOCKS + 1.75) * tc
    t = f".tran {tc / tp.STEP_PER_CLOCK:.4g} {stop:.6g} 0 {tc / tp.TMAX_PER_CLOCK:.4g}\n"
    w = tp.run_deck(d + lines + t, vecs, f"power {c['name']} {len(instances)} instances {corner} {temp}C")
    edges = [(SETTLE_CLOCKS + j - 0.25) * tc for j in range(3)]
    out = {}
    for k, inst in enumerate(instances):
        srcs = {f"V{p}_{k}": None for p in SUPPLY_PORTS}
        e = [sum(tp.metered_energies(w, edges[j], edges[j + 1], srcs).values()) * 1e15 for j in range(2)]
        out[inst["key"]] = tuple(e)
    return out


def power_point(args):
    """Every power figure of one cell at one corner: {'hold': [(state, fJ per
    clock)], 'arcs': [(arc, {'rise': [fJ per load], 'fall': [...]})]} (internal
    energies per output transition, net of the hold share and of 1/2 C VDD^2)."""
    c, pex, corner, temp = args
    ch = _ch()
    vecs = states(c)
    arcs = ch.arcs(c) if c["inputs"] and c["functions"] else []
    insts = [dict(key=("hold", i), held={p: int(v[p]) for p in c["inputs"]}, toggle=None, load=HOLD_LOAD_PF)
             for i, v in enumerate(vecs)]
    for a_i, arc in enumerate(arcs):
        held = {p: int(v) for p, v in arc["side"].items()}
        insts += [dict(key=("arc", a_i, l_i), held=dict(held, **{arc["input"]: 0}), toggle=arc["input"], load=load)
                  for l_i, load in enumerate(POWER_LOADS_PF)]
    e = bench(c, pex, corner, temp, insts)
    hold = [(v, sum(e[("hold", i)]) / 2) for i, v in enumerate(vecs)]
    res = []
    for a_i, arc in enumerate(arcs):
        h = {b: next(x for v, x in hold if v == dict(arc["side"], **{arc["input"]: bool(b)})) for b in (0, 1)}
        up = arc["sense"] == "positive_unate"      # the output rises with the input
        tab = {"rise": [], "fall": []}
        for l_i, load in enumerate(POWER_LOADS_PF):
            e_lo, e_hi = e[("arc", a_i, l_i)]          # the clock with the input low, then high
            sw = 0.5 * load * 1e-12 * tp.VDD ** 2 * 1e15
            tab["rise" if up else "fall"].append(e_hi - h[1] - sw)
            tab["fall" if up else "rise"].append(e_lo - h[0] - sw)
        res.append((arc, tab))
    return {"hold": hold, "arcs": res}


def depth_sweep(pex_dir, corner, temp, depths=(0, 2, 4, 6), load_pf=0.012, stage_load_pf=0.002):
    """Energy (fJ) of INV_X1 (own supplies, load_pf on its output) over one
    toggle pair (two clocks), its input reaching it through `depth` INV_X1
    (each with stage_load_pf) from an ideal source: how the energy of a
    transition grows the later its input arrives on the evaluation ramp
    (the limit of a table over load; sim/block_power.py prints it)."""
    f = RATED_MHZ * 1e6
    tc = 0.5 / f
    inv = os.path.join(pex_dir, "INV_X1.spice")
    shared = {"VPHI": "vphi", "VPHIB": "vphib", "VSS": "vss", "VDD": "vdd"}
    d = tp.header(corner, temp, [inv], reltol=1e-4) + tp.clock_sources(f) + tp.pulse("VTOG", "tog", tc, 2, 1)
    meters = {}
    for k, n in enumerate(depths):
        own = {p: f"{p.lower()}_{k}" for p in SUPPLY_PORTS}
        d += tp.dut_sources(f, own, suffix=f"_{k}")
        meters.update({f"V{p}_{k}": v for p, v in own.items()})
        prev = "tog"
        for j in range(n):
            d += tp.instance(f"s{k}_{j}", inv, "INV_X1", dict(shared, A=prev, Y=f"n{k}_{j}"))
            prev = f"n{k}_{j}"
            d += f"CS{k}_{j} {prev} 0 {stage_load_pf:g}p\n"
        d += tp.instance(f"d{k}", inv, "INV_X1", dict(own, A=prev, Y=f"y{k}")) + f"CL{k} y{k} 0 {load_pf:g}p\n"
    lines, vecs = tp.energy_meters(meters)
    t0, t1 = (SETTLE_CLOCKS - 0.25) * tc, (SETTLE_CLOCKS + 1.75) * tc
    w = tp.run_deck(d + lines + f".tran {tc / tp.STEP_PER_CLOCK:.4g} {t1:.6g} 0 {tc / tp.TMAX_PER_CLOCK:.4g}\n", vecs,
                    f"power depth sweep INV_X1 {corner} {temp}C")
    return [(n, sum(tp.metered_energies(w, t0, t1, {f"V{p}_{k}": None for p in SUPPLY_PORTS}).values()) * 1e15)
            for k, n in enumerate(depths)]


def leakage_nw(e_fj):
    """E_hold per clock (fJ) as a power at the rated frequency (nW): E / Tc."""
    return e_fj * 1e-15 * 2 * RATED_MHZ * 1e6 * 1e9


def header_lines():
    """The library-level lines: the rated frequency and the load template."""
    fl = ", ".join(f"{x:.5f}" for x in POWER_LOADS_PF)
    return [f"  /* Power (sim/power_char.py): leakage_power = the energy per power-clock period with the inputs held,",
            f"     under the split-level clocks at the rated transition frequency of {RATED_MHZ} MHz (Tc = "
            f"{500 / RATED_MHZ:g} ns), as a power;",
            "     internal_power = energy per output transition (pJ = voltage_unit^2 x capacitive_load_unit) net of that "
            "hold share",
            "     and of the 1/2 C V^2 that report_power adds as switching power (V = the VPHI voltage_map). */",
            f"  power_lut_template ({POWER_TEMPLATE}) {{", "    variable_1 : total_output_net_capacitance;",
            f'    index_1 ("{fl}");', "  }"]


def leakage_lines(c, p):
    """cell_leakage_power (the mean over the states) and one leakage_power per state."""
    ch = _ch()
    nw = [(v, leakage_nw(e)) for v, e in p["hold"]]
    o = [f"    cell_leakage_power : {ch.fixed4(sum(x for _, x in nw) / len(nw))};"]
    for vec, x in nw:
        w = ch.when(vec)
        o.append("    leakage_power () { " + (f'when : "{w}"; ' if w else "") + f"value : {ch.fixed4(x)}; }}")
    return o


def internal_lines(c, p, y):
    """The internal_power groups of output pin y (one per arc into y)."""
    o = []
    fl = ", ".join(f"{x:.5f}" for x in POWER_LOADS_PF)
    for arc, tab in p["arcs"]:
        if arc["output"] != y:
            continue
        o += ["      internal_power () {", f'        related_pin : "{arc["input"]}";']
        if arc["when"]:
            o.append(f'        when : "{arc["when"]}";')
        o.append("        related_pg_pin : VPHI;")
        for k in ("rise", "fall"):
            vals = ", ".join(f"{x * 1e-3:.7f}" for x in tab[k])  # fJ -> pJ
            o += [f"        {k}_power ({POWER_TEMPLATE}) {{", f'          index_1 ("{fl}");',
                  f'          values ("{vals}");', "        }"]
        o.append("      }")
    return o


def main():
    """python3 sim/power_char.py PEX_DIR CELL [corner temp]: one cell's figures (for a look)."""
    import json
    ch = _ch()
    pex_dir, name = sys.argv[1], sys.argv[2]
    corner = sys.argv[3] if len(sys.argv) > 3 else "mos_tt"
    temp = float(sys.argv[4]) if len(sys.argv) > 4 else 25
    c = next(x for x in ch.cdecl.load(os.path.join(tp.REPO, "cells")) if x["name"] == name)
    p = power_point((c, os.path.join(pex_dir, name + ".spice"), corner, temp))
    print(json.dumps({"hold": [(ch.when(v), e) for v, e in p["hold"]],
                      "arcs": [(ch.arc_label(a), t) for a, t in p["arcs"]]}, indent=1))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Re-simulate one timing arc of a cell at one table point and compare with
its Liberty value (the check that a Liberty file says what ngspice says).

    sim/resim.py --lib views/otadia_tt_1p20V_25C.lib --pex build/pex --cells build/cells --cell INV_X1

The point is slew index 1 and load index 1 of the 7 x 7 table (0.0966 ns,
0.0234 pF: inside the table, not on its edge, and the lightest such load,
where an arc's intrinsic delay weighs most: NAND2_X1 with its inputs swapped,
check fault_nand2_swap_resim, is 12 % off there, 7 % at 0.039 pF); both
cell_rise and cell_fall must lie within 10 % of the Liberty values, at the
Liberty's corner (its file name, sim/characterize.py CORNERS). Exit 1 when
they do not.

A flip-flop (declared `ff`): its clock-to-Q (sim/ff_char.py, split-level
power clocks) at the 2 x 2 table's point FF_I, FF_J (0.5 ns clock
transition, 0.01 pF), cell_rise and cell_fall, within the same 10 %.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import characterize as ch  # noqa: E402

TOLERANCE = 0.10
SLEW_I, LOAD_I = 1, 1
FF_I, FF_J = 1, 1


def compare(what, sim, want):
    """Print one simulated value against its Liberty value; True within TOLERANCE."""
    err = abs(sim - want) / want
    good = err <= TOLERANCE
    print(f"{what}: simulated {sim:.4f} ns, Liberty {want:.4f} ns, off by {100 * err:.1f} % "
          f"({'ok' if good else 'over 10 %'})")
    return good


def resim_ff(c, lib, a, corner, temp):
    ff = c["ff"]
    key = (ff["q"], ff["clock"])
    if key not in lib[a.cell]["clkq"]:
        ch.fail(f"{a.lib}: {a.cell} has no clock-to-Q arc {ff['clock']}->{ff['q']}")
    t = lib[a.cell]["clkq"][key]
    s, l = ch.ff_char.CLOCK_SLEWS_NS[FF_I], ch.ff_char.LOADS_PF[FF_J]
    if (t["index_1"][FF_I], t["index_2"][FF_J]) != (s, l):
        ch.fail(f"{a.lib}: {a.cell}'s clock-to-Q table is not on ({s} ns, {l} pF)")
    pex = os.path.join(a.pex, a.cell + ".spice")
    ok = True
    for k, b in (("cell_rise", 1), ("cell_fall", 0)):
        sim = ch.ff_char.clk_to_q((c, pex, corner, temp, b, s, l))[0]
        ok &= compare(f"{a.cell} {ff['clock']}->{ff['q']} (clock-to-Q, 2PASCL operation) {k} at {s} ns, {l} pF, "
                      f"{corner} {temp} C", sim, t[k][FF_I][FF_J])
    return 0 if ok else 1


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--lib", required=True)
    ap.add_argument("--pex", required=True)
    ap.add_argument("--cells", required=True)
    ap.add_argument("--sym", default="cells")
    ap.add_argument("--cell", required=True)
    a = ap.parse_args()
    lib = ch.read_liberty(a.lib)
    corner_key = next((k for k, v in ch.CORNERS.items() if os.path.basename(a.lib) == v[3] + ".lib"), None)
    if corner_key is None:
        ch.fail(f"{a.lib}: not one of " + ", ".join(v[3] + ".lib" for v in ch.CORNERS.values()))
    corner, temp = ch.use_corner(corner_key)
    c = next((x for x in ch.cell_info(a.sym, a.cells) if x["name"] == a.cell), None)
    if c is None or a.cell not in lib:
        ch.fail(f"no cell {a.cell} in {a.sym} and {a.lib}")
    if c["ff"]:
        return resim_ff(c, lib, a, corner, temp)
    all_arcs = ch.arcs(c)
    if not all_arcs:
        ch.fail(f"{a.cell} has no timing arc")
    arc = all_arcs[0]
    if c["resim_arc"]:  # declared in cells/<name>/<name>.toml as INPUT->OUTPUT
        arc = next(x for x in all_arcs if f"{x['input']}->{x['output']}" == c["resim_arc"])
    key = (arc["output"], arc["input"], arc["when"])
    if key not in lib[a.cell]["arcs"]:
        ch.fail(f"{a.lib}: {a.cell} has no arc {ch.arc_label(arc)}")
    tables = lib[a.cell]["arcs"][key]
    sim = ch.timing_point((c, os.path.join(a.pex, a.cell + ".spice"), corner, temp, arc,
                           ch.SLEWS_NS[SLEW_I], ch.LOADS_PF[LOAD_I]))
    ok = True
    for k in ("cell_rise", "cell_fall"):
        ok &= compare(f"{a.cell} {ch.arc_label(arc)} {k} at {ch.SLEWS_NS[SLEW_I]} ns, {ch.LOADS_PF[LOAD_I]} pF, "
                      f"{corner} {temp} C", sim[k], tables[k][SLEW_I][LOAD_I])
    return 0 if ok else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RuntimeError as e:
        ch.fail(str(e))

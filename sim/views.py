#!/usr/bin/env python3
"""Verilog models and Markdown datasheets from the Liberty files, one per corner.

    sim/views.py --libs views/otadia_tt_1p20V_25C.lib views/otadia_ss_1p08V_125C.lib ... \
        --cells build/cells --verilog views/otadia.v --datasheets views/datasheets --img build/views/img

Corners: any number of Liberty files; the first is the typical one (the
Verilog's delays). Each corner's name and conditions are read from its own
header (library name, default operating_conditions, nom_voltage,
nom_temperature), its tables' indices from the tables themselves (5 x 5 before,
7 x 7, ...): nothing here names a corner or a table size.

Verilog: one module per cell, the logic of its Liberty function, and a
`specify` block whose delays are the typical Liberty's cell_rise/cell_fall at
the table point nearest SPEC_SLEW_NS input slew and SPEC_LOAD_PF load. No
supply ports (the kit's models have none either). A flip-flop (declared
`ff`): the state register updated at the clock's active edge, an
edge-sensitive clock-to-Q path (the typical Liberty's clock-to-Q at the clock
transition and load nearest SPEC_SLEW_NS and SPEC_LOAD_PF) and, per data
edge, `$setup` and `$hold` with the typical Liberty's constraints; where one
of the pair is negative (allowed by Liberty, not by `$setup`/`$hold`) the
pair is one `$setuphold`.
Datasheets: function, pins, size and area beside the kit cell of the same
function, the corners, delays (every corner, at the table slew nearest
SPEC_SLEW_NS, against every load of the table), a flip-flop's setup, hold and
clock-to-Q (every corner), the energy per cycle of every corner whose Liberty
holds otadia_energy_per_cycle_<f>mhz_fj attributes, and links to pictures
(not committed): the layout, built into --img here (checks/render.py through
KLayout), and, for a cell with a function and inputs, energy per cycle
against frequency and against load beside its kit cell, simulated by
`make datasheet-plots` (sim/cell_reports.py plots). The text never holds the
plots' figures: it is reproduced by `make views` alone.
"""
import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cell_reports  # noqa: E402
import characterize as ch  # noqa: E402
import twopascl as tp  # noqa: E402
from cells import verilog_expr  # noqa: E402
from kit_cells import kit_area, kit_sizes  # noqa: E402

SPEC_SLEW_NS, SPEC_LOAD_PF = 0.1, 0.01  # the Verilog's and the datasheet's point: the table's nearest
ENERGY_ATTR = re.compile(r"otadia_energy_per_cycle_(\d+)mhz_fj")


def nearest(xs, x):
    return min(range(len(xs)), key=lambda i: abs(xs[i] - x))


def spec_point(t):
    """(i, j): the indices of a table's point nearest SPEC_SLEW_NS, SPEC_LOAD_PF."""
    return nearest(t["index_1"], SPEC_SLEW_NS), nearest(t["index_2"], SPEC_LOAD_PF)


def read_corner(path):
    """One corner: its Liberty's cells (characterize.read_liberty) and, from its header, the library
    name, the default operating conditions' name, nom_voltage and nom_temperature."""
    if not os.path.isfile(path):
        ch.fail(f"{path}: no such Liberty file")
    head = open(path).read().split("\n  cell (", 1)[0]
    got = {}
    for key, rx in (("library", r"^library \((\w+)\) \{"), ("voltage", r"^  nom_voltage : ([\d.eE+-]+);"),
                    ("temperature", r"^  nom_temperature : ([\d.eE+-]+);")):
        m = re.search(rx, head, re.M)
        if not m:
            ch.fail(f"{path}: no {key if key == 'library' else 'nom_' + key} in the Liberty header")
        got[key] = m.group(1)
    m = re.search(r"^  default_operating_conditions : (\w+);", head, re.M) or \
        re.search(r"^  operating_conditions \((\w+)\)", head, re.M)
    cells = ch.read_liberty(path)
    if not cells:
        ch.fail(f"{path}: no cell group in the Liberty file")
    return {"path": path, "library": got["library"], "name": m.group(1) if m else got["library"],
            "voltage": float(got["voltage"]), "temperature": float(got["temperature"]), "cells": cells}


def energies(lib_cell):
    """{f / MHz: fJ} of a cell's otadia_energy_per_cycle_<f>mhz_fj attributes."""
    return {int(m.group(1)): v for k, v in lib_cell["attrs"].items() if (m := ENERGY_ATTR.fullmatch(k))}


def grouped_tables(head, rows):
    """Markdown tables, rows (label cells, index_2, values), with head's columns then one column per
    index_2 value; a new header wherever index_2 changes (corners of different tables)."""
    o, last = [], None
    for labels, index_2, vals in rows:
        if index_2 != last:
            o += ([""] if o else []) + ["| " + " | ".join(head) + " | " + " | ".join(f"{l:g}" for l in index_2) + " |",
                                        "|" + "---|" * (len(head) + len(index_2))]
            last = index_2
        o.append("| " + " | ".join(labels) + " | " + " | ".join(f"{v:.3f}" for v in vals) + " |")
    return o


def verilog(cells, lib):
    paths_by_cell, points = {}, set()
    for c in cells:
        # One path per input->output pair; a non-unate arc (one Liberty
        # timing group per state) takes the larger delay of its states.
        paths = {}
        for (y, a, _w), t in lib[c["name"]]["arcs"].items():
            i, j = spec_point(t)
            points.add((t["index_1"][i], t["index_2"][j]))
            rise, fall = t["cell_rise"][i][j], t["cell_fall"][i][j]
            r0, f0 = paths.get((y, a), (0.0, 0.0))
            paths[(y, a)] = (max(r0, rise), max(f0, fall))
        paths_by_cell[c["name"]] = paths
    at = (f"at input slew {next(iter(points))[0]:g} ns and load {next(iter(points))[1]:g} pF." if len(points) == 1 else
          f"at the table points nearest input slew {SPEC_SLEW_NS:g} ns and load {SPEC_LOAD_PF:g} pF: " +
          ", ".join(f"{s:g} ns / {l:g} pF" for s, l in sorted(points)) + ".")
    o = ["// Otadia 2PASCL cells: functional models for simulation with specify delays from the typical",
         f"// Liberty {at}", "// Generated by sim/views.py; do not edit.", "`timescale 1ns/1ps", ""]
    for c in cells:
        ports = c["inputs"] + c["outputs"]
        o += ["`celldefine", f"module {c['name']} ({', '.join(ports)});" if ports else f"module {c['name']};"]
        o += [f"  input {p};" for p in c["inputs"]] + [f"  output {p};" for p in c["outputs"]]
        if c["ff"]:
            o += ff_model(c, lib[c["name"]])
            continue
        for y in c["outputs"]:
            o.append(f"  assign {y} = {verilog_expr(c['functions'][y])};")
        paths = paths_by_cell[c["name"]]
        if paths:
            o.append("  specify")
            for (y, a), (rise, fall) in sorted(paths.items()):
                o.append(f"    ({a} => {y}) = ({rise:.4f}, {fall:.4f});")
            o.append("  endspecify")
        o += ["endmodule", "`endcelldefine", ""]
    return "\n".join(o)


def ff_model(c, lib):
    """Module body of a flip-flop (after the port declarations)."""
    ff = c["ff"]
    ck, d, q = ff["clock"], ff["next_state"], ff["q"]
    edge = "negedge" if ff["edge"] == "falling" else "posedge"
    o = ["  reg IQ;", f"  always @({edge} {ck}) IQ <= {verilog_expr(d)};", f"  buf (Q_, IQ);".replace("Q_", q)]
    if ff.get("qn"):
        o.append(f"  not ({ff['qn']}, IQ);")
    t = lib["clkq"][(q, ck)]
    i, j = spec_point(t)
    o += ["  specify",
          f"    // clock-to-Q at {ck} transition {t['index_1'][i]:g} ns, load {t['index_2'][j]:g} pF (typical Liberty);",
          f"    // setup/hold: the typical Liberty's constraints (2PASCL operation, sim/ff_char.py)",
          f"    ({edge} {ck} => ({q} +: {d})) = ({t['cell_rise'][i][j]:.4f}, {t['cell_fall'][i][j]:.4f});"]
    if ff.get("qn"):
        o.append(f"    ({edge} {ck} => ({ff['qn']} -: {d})) = ({t['cell_fall'][i][j]:.4f}, {t['cell_rise'][i][j]:.4f});")
    su = lib["constraints"][(d, ck, f"setup_{ff['edge']}")]
    ho = lib["constraints"][(d, ck, f"hold_{ff['edge']}")]
    for dedge, k in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
        s, h = su[k], ho[k]
        if s >= 0 and h >= 0:
            o += [f"    $setup({dedge} {d}, {edge} {ck}, {s:.4f});", f"    $hold({edge} {ck}, {dedge} {d}, {h:.4f});"]
        else:
            o.append(f"    $setuphold({edge} {ck}, {dedge} {d}, {s:.4f}, {h:.4f});  // negative limit: $setuphold")
    o += ["  endspecify", "endmodule", "`endcelldefine", ""]
    return o


def corner_label(k):
    return f"{k['name']} ({k['voltage']:g} V, {k['temperature']:g} C)"


def ff_sheet(c, corners):
    """Setup, hold and clock-to-Q at every corner (from the Liberty files)."""
    ff = c["ff"]
    ck, d, q, e = ff["clock"], ff["next_state"], ff["q"], ff["edge"]
    name = c["name"]
    o = ["", f"Timing in 2PASCL operation (split-level power clocks at 50 MHz, sim/ff_char.py): setup = the latest "
         f"`{d}` edge before the capturing `{ck}` edge for which `{q}` is right (high >= 1.0 V, low <= 0.5 V) at the "
         f"next evaluation peak, hold = the earliest `{d}` change after it, both by bisection (5 ps), transitions "
         "0.1 ns, 0.01 pF; negative: before the edge. Values / ns:", "",
         "| corner | setup, D rising | setup, D falling | hold, D rising | hold, D falling |", "|---|---|---|---|---|"]
    for k in corners:
        cons = k["cells"][name]["constraints"]
        for kind in ("setup", "hold"):
            if (d, ck, f"{kind}_{e}") not in cons:
                ch.fail(f"{k['path']}: {name} has no {kind}_{e} constraint of {d} against {ck}")
        su, ho = cons[(d, ck, f"setup_{e}")], cons[(d, ck, f"hold_{e}")]
        o.append(f"| {k['name']} | {su['rise_constraint']:.3f} | {su['fall_constraint']:.3f} | "
                 f"{ho['rise_constraint']:.3f} | {ho['fall_constraint']:.3f} |")
    rows = []
    for k in corners:
        t = k["cells"][name]["clkq"].get((q, ck))
        if t is None:
            ch.fail(f"{k['path']}: {name} has no clock-to-Q arc {ck} -> {q}")
        for edge in ("cell_rise", "cell_fall"):
            rows += [([k["name"], edge[5:], f"{s:g}"], t["index_2"], t[edge][i]) for i, s in enumerate(t["index_1"])]
    o += ["", f"Clock-to-Q / ns ({ck} edge 50 % to {q}'s first 50 % crossing), against {ck} transition / ns and "
          "load / pF:", ""] + grouped_tables(["corner", "edge", "transition"], rows)
    o += ["", f"Energy below: `{d}` toggling at every clock through two INV_X1 (Q toggles each period), the flop "
          "on its own supplies. Its two CMOS clock inverters (VPHI to VSS) switch with the 0 / 1.2 V "
          f"`{ck}`, and `{q}` switches right after the clock edge near the evaluation peak, not along the power "
          "clock: that part is not adiabatic and does not fall with the frequency."]
    return o


def delay_sheet(name, corners):
    """Every combinational arc at every corner: cell_rise and cell_fall at the table's input slew nearest
    SPEC_SLEW_NS, against every load of the table."""
    rows = []
    for (y, a, w), _ in sorted(corners[0]["cells"][name]["arcs"].items()):
        for k in corners:
            t = k["cells"][name]["arcs"].get((y, a, w))
            if t is None:
                ch.fail(f"{k['path']}: {name} has no timing arc {a} -> {y}" + (f" when {w}" if w else ""))
            i = nearest(t["index_1"], SPEC_SLEW_NS)
            for edge in ("cell_rise", "cell_fall"):
                rows.append(([f"{a} -> {y}" + (f" when {w}" if w else ""), k["name"], edge[5:], f"{t['index_1'][i]:g}"],
                             t["index_2"], t[edge][i]))
    return (["", f"Delay / ns at the table's input slew nearest {SPEC_SLEW_NS:g} ns (clocks at evaluation levels; "
             "50 % to 50 %), against load / pF:", ""]
            + grouped_tables(["arc", "corner", "edge", "slew / ns"], rows))


def energy_sheet(name, corners):
    """The energy per cycle attributes of every corner that has them."""
    per = [(k, energies(k["cells"][name])) for k in corners]
    per = [(k, e) for k, e in per if e]
    if not per:
        return []
    freqs = sorted({f for _, e in per for f in e})
    return (["", "Energy per cycle / fJ under the split-level clocks (10 fF load, summed over every supply; the "
             "Liberty attributes `otadia_energy_per_cycle_<f>mhz_fj`), against the transition frequency / MHz:", "",
             "| corner | " + " | ".join(str(f) for f in freqs) + " |", "|---|" + "---|" * len(freqs)]
            + [f"| {k['name']} | " + " | ".join(f"{e[f]:.2f}" if f in e else "-" for f in freqs) + " |"
               for k, e in per])


def datasheet(c, corners, kit, img_rel):
    name = c["name"]
    kit_name = c["kit_label"]
    ks = kit.get(kit_name) if c["kit"] else None  # one kit cell: its size; a composite: no one size
    ka = kit_area(c["kit_cells"], kit)
    o = [f"# {name}", "", "Generated by sim/views.py from the cell's GDS and the Liberty files; do not edit.", ""]
    sw = c.get("switch")
    if sw:
        on, off = ("0 (VSS level)", "1 (VDD level)") if sw["kind"] == "header" else ("1 (VDD level)", "0 (VSS level)")
        o.append(f"**Function:** power switch ({sw['kind']}): `{sw['virtual']}` follows the true power clock "
                 f"`{sw['true']}` when `{sw['control']}` = {on}; off when `{sw['control']}` = {off} "
                 f"(Liberty switch_function `{sw['off']}`). On-resistance, droop, leakage and wake-up: "
                 "reports/switches.md.")
    elif c["ff"]:
        ff = c["ff"]
        o.append(f"**Function:** D flip-flop: `{ff['q']}` takes `{ff['next_state']}` at the {ff['edge']} edge of "
                 f"`{ff['clock']}` (Liberty `ff (IQ, IQN)`, clocked_on `{ff['clocked_on']}`). In 2PASCL operation "
                 f"`{ff['clock']}` (0 / 1.2 V) has the power clocks' period, its {ff['edge']} edge at every evaluation "
                 f"peak: the bit captured at one peak is on `{ff['q']}` at the next (the design: cells/{c['dir']}/"
                 f"{c['dir']}.sym).")
    else:
        o.append("**Function:** " + ", ".join(f"`{y} = {f}`" for y, f in c["functions"].items()) if c["functions"] else
                 "**Function:** none (a physical cell: " + ("well and substrate ties" if name == "TAP" else "rails and wells only") + ")")
    o += ["", "| pin | direction |", "|---|---|"] + [f"| {p} | {d} |" for p, d in c["pins"]]
    o += ["", "| | Otadia | kit |", "|---|---|---|",
          f"| cell | {name} | {kit_name or '-'} |",
          f"| size / um | {c['width']:.2f} x {c['height']:.2f} | " + (f"{ks[0]:.2f} x {ks[1]:.2f}" if ks else "-") + " |",
          f"| area / um2 | {c['area']:.3f} | " + (f"{ka:.3f}" + (" (sum of the kit cells)" if not ks else "")
                                                    if ka else "-") + " |"]
    if c["kit_netlist"]:
        o += ["", f"The kit has no cell of this function: the kit counterpart is the kit cells that synthesis maps "
              f"it to (cells/{c['dir']}/{os.path.basename(c['kit_netlist']['path'])}, checked by "
              "`sim/kit_cells.py synth`); its size is theirs side by side, no wiring."]
    timed = corners[0]["cells"][name]["arcs"] or c["ff"]
    if timed or any(energies(k["cells"][name]) for k in corners):
        o += ["", "Corners (the first is the typical one, the Verilog's delays):", "",
              "| corner | Liberty library | voltage / V | temperature / C |", "|---|---|---|---|"]
        o += [f"| {k['name']} | {k['library']} | {k['voltage']:g} | {k['temperature']:g} |" for k in corners]
    if corners[0]["cells"][name]["arcs"]:
        o += delay_sheet(name, corners)
    if c["ff"]:
        o += ff_sheet(c, corners)
    o += energy_sheet(name, corners)
    o += ["", "Pictures (not committed):", "",
          f"- layout (`make views`): [{name}_layout.png]({img_rel}/{name}_layout.png)"]
    if cell_reports.is_logic_cell(c):
        p = cell_reports.PLOT_SWEEP
        vs = f" beside {kit_name}" if kit_name else ""
        o += [f"- energy per cycle against frequency{vs} (`make datasheet-plots`: {', '.join(f'{f / 1e6:g}' for f in p['freqs'])} "
              f"MHz at {p['load'] * 1e15:g} fF): [{name}_energy_freq.png]({img_rel}/{name}_energy_freq.png)",
              f"- energy per cycle against load{vs} (`make datasheet-plots`: {', '.join(f'{l * 1e15:g}' for l in p['loads'])} "
              f"fF at {p['freq'] / 1e6:g} MHz): [{name}_energy_load.png]({img_rel}/{name}_energy_load.png)",
              "", f"Both plots: ngspice on the extracted cells at {p['corner']} {p['temp']:g} C, the bench of "
              "reports/cell_energy.md (`sim/cell_reports.py plots`: the truth-table bench, every input transition "
              f"equally often, the cell on its own supplies; the kit cell at {tp.VDD:g} V DC on its own VDD/VSS); "
              "a hollow marker: a point whose logic is wrong."]
    return "\n".join(o) + "\n"


def pictures(c, cells_dir, img):
    os.makedirs(img, exist_ok=True)
    render = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "checks", "render.py")
    subprocess.run(["klayout", "-zz", "-r", render, "-rd", f"gds={os.path.join(cells_dir, c['file'] + '.gds')}",
                    "-rd", f"png={os.path.join(img, c['name'] + '_layout.png')}"], check=True, capture_output=True)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--libs", required=True, nargs="+", help="Liberty files, one per corner; the first is the typical")
    ap.add_argument("--cells", required=True)
    ap.add_argument("--sym", default="cells")
    ap.add_argument("--verilog", required=True)
    ap.add_argument("--datasheets", required=True)
    ap.add_argument("--img", help="build the layout pictures here")
    a = ap.parse_args()
    cells = ch.cell_info(a.sym, a.cells)
    corners = [read_corner(p) for p in a.libs]
    seen = {}
    for k in corners:
        if k["name"] in seen:
            ch.fail(f"{k['path']}: the same corner {k['name']} as {seen[k['name']]}")
        seen[k["name"]] = k["path"]
        for c in cells:
            if c["name"] not in k["cells"]:
                ch.fail(f"{k['path']}: no cell {c['name']}")
    tp.write_atomic(a.verilog, verilog(cells, corners[0]["cells"]))
    kit = kit_sizes()
    # Links are written for the committed views/datasheets/, to the pictures
    # `make` builds in build/views/img (the same text wherever it is generated).
    img_rel = "../../build/views/img"
    for c in cells:
        tp.write_atomic(os.path.join(a.datasheets, c["name"] + ".md"), datasheet(c, corners, kit, img_rel))
        if a.img:
            pictures(c, a.cells, a.img)
    print(f"views: wrote {a.verilog} and {len(cells)} datasheets in {a.datasheets}, corners "
          + ", ".join(corner_label(k) for k in corners))


if __name__ == "__main__":
    main()

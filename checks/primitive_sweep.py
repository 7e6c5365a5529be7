"""klayout -zz -r checks/primitive_sweep.py -rd out=DIR [-rd damage=KIND]

Places a sweep of Otadia primitive PCells (string parameters, through the
registered library) into one GDS, each stack or diode beside the tap that
its body needs (latch-up rules LU.a/LU.b), and writes the reference netlist
from the *parameters*, never from the layout.

damage=narrow  shrinks one Metal1 column below M1.a in a copy (DRC must fail)
damage=nocont  removes one gate contact in a copy (LVS must fail)
"""
import os
import sys

import pya

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
import otadia  # noqa: E402
from otadia import pcells  # noqa: E402



def fail(message):
    """KLayout drops a SystemExit's text: print it, then exit non-zero."""
    print(f"primitive_sweep: {message}", file=sys.stderr)
    sys.exit(1)


out_dir = globals().get("out") or "build/checks/sweep"
damage = globals().get("damage") or ""
os.makedirs(out_dir, exist_ok=True)

# (kind, params). W from the generator's minimum (0.3u) to 2u.
SWEEP = [
    ("mos_stack", dict(type="n", topology="parallel", devices="1", w="0.3u", l="0.13u", fingers="1")),
    ("mos_stack", dict(type="n", topology="parallel", devices="2", w="0.5u", l="0.13u", fingers="2", gate_order="A,B")),
    ("mos_stack", dict(type="n", topology="parallel", devices="3", w="1u", l="0.2u", fingers="1", gate_order="C,A,B")),
    ("mos_stack", dict(type="n", topology="parallel", devices="4", w="2u", l="0.13u", fingers="4")),
    ("mos_stack", dict(type="n", topology="series", devices="2", w="0.3u", l="0.13u", fingers="1", gate_order="A,B")),
    ("mos_stack", dict(type="n", topology="series", devices="3", w="0.8u", l="0.13u", fingers="2")),
    ("mos_stack", dict(type="n", topology="series", devices="4", w="2u", l="0.15u", fingers="3", gate_order="A4,A3,A2,A1")),
    ("mos_stack", dict(type="n", topology="series", devices="1", w="1.5u", l="0.5u", fingers="4")),
    ("mos_stack", dict(type="p", topology="parallel", devices="1", w="0.3u", l="0.13u", fingers="1")),
    ("mos_stack", dict(type="p", topology="parallel", devices="2", w="0.75u", l="0.13u", fingers="3", gate_order="B,A")),
    ("mos_stack", dict(type="p", topology="parallel", devices="3", w="1.2u", l="0.13u", fingers="2")),
    ("mos_stack", dict(type="p", topology="parallel", devices="4", w="2u", l="0.3u", fingers="1")),
    ("mos_stack", dict(type="p", topology="series", devices="2", w="0.3u", l="0.13u", fingers="2", gate_order="A,B")),
    ("mos_stack", dict(type="p", topology="series", devices="3", w="1u", l="0.13u", fingers="1")),
    ("mos_stack", dict(type="p", topology="series", devices="4", w="2u", l="0.13u", fingers="4")),
    ("mos_stack", dict(type="p", topology="series", devices="1", w="0.6u", l="1u", fingers="3")),
    ("diode", dict(type="n", w="0.3u", l="0.13u", fingers="1")),
    ("diode", dict(type="n", w="1u", l="0.5u", fingers="2")),
    ("diode", dict(type="n", w="2u", l="1u", fingers="4")),
    ("diode", dict(type="p", w="0.5u", l="0.13u", fingers="1")),
    ("diode", dict(type="p", w="1.5u", l="0.3u", fingers="3")),
    ("tap", dict(type="n", length="0.41u")),
    ("tap", dict(type="n", length="5u")),
    ("tap", dict(type="p", length="0.41u")),
    ("tap", dict(type="p", length="5u")),
]

lib = otadia.register()
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("SWEEP")
um = 1000  # dbu per µm
M1 = layout.layer(8, 0)
NW = layout.layer(31, 0)


def instance(kind, params, x, y):
    """Places one Otadia PCell at (x, y) nm and returns (cell, bbox in top coords)."""
    pcell = layout.create_cell(kind, pcells.LIBRARY_NAME, params)
    if pcell is None:
        fail(f"PCell {kind} not found in {pcells.LIBRARY_NAME}")
    top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans(x, y)))
    return pcell


def netlist_devices(prefix, kind, p):
    """SPICE device cards written from the parameters alone."""
    cards = []
    model = "sg13_lv_nmos" if p["type"] == "n" else "sg13_lv_pmos"
    body = "VSS" if p["type"] == "n" else prefix + "NW"
    w, l = p["w"], p.get("l", "0.13u")
    fingers = int(p.get("fingers", "1"))
    S, D = prefix + "S", prefix + "D"
    if kind == "diode":
        for f in range(fingers):
            cards.append((D, D, S, body, model, w, l))
        return cards
    n = int(p["devices"])
    gates = [g for g in p.get("gate_order", "").split(",") if g] or [f"G{i + 1}" for i in range(n)]
    gates = [prefix + g for g in gates]
    for f in range(fingers):
        if p["topology"] == "parallel":
            for g in gates:
                cards.append((D, g, S, body, model, w, l))
        else:
            nodes = [S] + [f"{prefix}u{f}_n{j}" for j in range(1, n)] + [D]
            for j, g in enumerate(gates):
                cards.append((nodes[j + 1], g, nodes[j], body, model, w, l))
    return cards


cards, pins = [], {"VSS"}
x, row_y, row_h = 0, 0, 0
for k, (kind, params) in enumerate(SWEEP):
    prefix = f"i{k}_"
    p = dict(params, net_prefix=prefix)
    if kind == "tap" and p["type"] == "n":
        p["net"] = "W"
        pins.add(prefix + "W")
    elif kind == "tap":
        p.update(net="VSS", net_prefix="")  # every p-tap is the one substrate
    ox = x + 2 * um  # room on the left for the body tap
    cell = instance(kind, p, ox, row_y)
    layout.update()
    box = cell.bbox()
    if kind != "tap":
        cards += netlist_devices(prefix, kind, params)
        pins.update([prefix + "S", prefix + "D"])
        if kind == "mos_stack":
            n = int(params["devices"])
            gates = [g for g in params.get("gate_order", "").split(",") if g] or [f"G{i + 1}" for i in range(n)]
            pins.update(prefix + g for g in gates)
        # The body tap to the left, 0.4 µm from the Activ: past Act.b (n+ to
        # p-tap) and clear of the pMOS pSD (pSD.d1), yet inside NW overlap.
        activ = cell.bbox_per_layer(layout.layer(1, 0))
        if activ.empty():
            fail(f"instance {k} ({kind} {params}) has no Activ")
        tap_type = params["type"]
        # nMOS bodies are the substrate (VSS, through a p-tap); pMOS bodies
        # their NWell (prefix NW, through an n-tap).
        if tap_type == "n":
            tp = dict(type="p", length="1u", net="VSS")
        else:
            tp = dict(type="n", length="1u", net="NW", net_prefix=prefix)
        tap = layout.create_cell("tap", pcells.LIBRARY_NAME, tp)
        tx = activ.left - 400 - tap.bbox_per_layer(layout.layer(1, 0)).right
        top.insert(pya.CellInstArray(tap.cell_index(), pya.Trans(ox + tx, row_y + activ.bottom)))
        if tap_type == "p":
            pins.add(prefix + "NW")
            nw_prim = cell.bbox_per_layer(NW).moved(ox, row_y)
            nw_tap = tap.bbox_per_layer(NW).moved(ox + tx, row_y + activ.bottom)
            if not nw_prim.overlaps(nw_tap):
                fail(f"instance {k}: the n-tap's NWell does not meet the pMOS NWell")
        box = box + tap.bbox().moved(tx, activ.bottom)
    x = ox + box.right + 4 * um
    row_h = max(row_h, box.height())
    if x > 60 * um:
        x, row_y, row_h = 0, row_y - row_h - 6 * um, 0

if damage:
    # Damaged copies for the negative tests, made on the flattened layout.
    top.flatten(True)
    shapes = top.shapes(M1)
    if damage == "narrow":
        # Shrink the first S/D column of instance 0 to 0.10 µm (< M1.a).
        victim = min((s for s in shapes.each() if s.is_box() and s.box.height() > s.box.width()),
                     key=lambda s: (s.box.left, -s.box.top))
        b = victim.box
        cx = b.center().x
        victim.box = pya.Box(cx - 50, b.bottom, cx + 50, b.top)
    elif damage == "nocont":
        # Remove the gate contact of instance 0: the Cont under its gate label.
        label = next((t.text for t in top.shapes(layout.layer(8, 25)).each() if t.is_text() and t.text.string == "i0_G1"), None)
        if label is None:
            fail("damage nocont: label i0_G1 not found")
        at = label.trans.disp
        cont = top.shapes(layout.layer(6, 0))
        hits = [c for c in cont.each() if c.box.contains(pya.Point(at.x, at.y))]
        if len(hits) != 1:
            fail(f"damage nocont found {len(hits)} contacts under i0_G1, expected 1")
        cont.erase(hits[0])
    else:
        fail(f"unknown damage '{damage}'")

# One flat top cell: the GDS must stand without the Otadia library.
top.flatten(True)
for ci in [c.cell_index() for c in layout.each_cell() if c.cell_index() != top.cell_index()]:
    layout.delete_cell(ci)
opts = pya.SaveLayoutOptions()
opts.write_context_info = False
layout.write(os.path.join(out_dir, "sweep.gds"), opts)

with open(os.path.join(out_dir, "sweep.cdl"), "w") as f:
    f.write("* Otadia primitive sweep: reference netlist written from the PCell parameters\n")
    f.write(".SUBCKT SWEEP " + " ".join(sorted(pins)) + "\n")
    for i, (d, g, s, b, model, w, l) in enumerate(cards):
        f.write(f"M{i} {d} {g} {s} {b} {model} w={w} l={l}\n")
    f.write(".ENDS SWEEP\n")
print(f"primitive_sweep: {len(SWEEP)} instances, {len(cards)} devices -> {out_dir}/sweep.gds")

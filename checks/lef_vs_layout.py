"""klayout -zz -r checks/lef_vs_layout.py -rd lef=FILE.lef -rd cells=build/cells

The LEF view against the layout it claims to describe. For every MACRO of the
LEF (parsed here, not by KLayout's LEF reader) and the GDS
CELLS/<lowercase name>.gds:
  - SIZE equals the prBoundary (189/4) box, with the origin at 0 0;
  - the PIN names equal the pin labels (Metal1 text 8/25, Metal2 text 10/25);
  - every PIN RECT lies inside the drawing metal of its layer (Metal1 8/0,
    Metal2 10/0) of the net that carries that pin's label (Metal1 and Metal2
    joined through Via1 19/0): a rect moved off
    its shape, or onto another net's metal, fails.
Prints "ok CELL: N pins" per cell and the count; any failure goes to stderr
and the exit status is 1.
"""
import os
import sys

import pya

LAYERS = {"Metal1": ((8, 0), (8, 25)), "Metal2": ((10, 0), (10, 25))}
PRBOUNDARY = (189, 4)
VIA1 = (19, 0)

lef_path = globals().get("lef")
cells_dir = globals().get("cells")


def fail(msg):
    # under klayout -zz the SystemExit message is dropped: print it first
    print(f"lef_vs_layout: {msg}", file=sys.stderr)
    sys.stderr.flush()
    sys.exit(1)


def parse_lef(path):
    """{macro: {"size": (w, h), "pins": {name: [(layer, (x0, y0, x1, y1)), ...]}}} in µm."""
    macros = {}
    macro = pin = layer = None
    in_port = in_obs = False
    with open(path) as f:
        for n, raw in enumerate(f, 1):
            tok = raw.split("#")[0].replace(";", " ; ").split()
            if not tok:
                continue
            where = f"{path}:{n}"
            k = tok[0]
            if macro is None:
                if k == "MACRO":
                    macro = tok[1]
                    if macro in macros:
                        fail(f"{where}: MACRO {macro} twice")
                    macros[macro] = {"size": None, "pins": {}}
                continue
            m = macros[macro]
            if k == "END" and len(tok) >= 2 and tok[1] == macro and pin is None and not in_obs:
                macro = None
            elif k == "SIZE" and pin is None:
                if len(tok) < 4 or tok[2] != "BY":
                    fail(f"{where}: malformed SIZE")
                m["size"] = (float(tok[1]), float(tok[3]))
            elif k == "PIN" and pin is None and not in_obs:
                pin = tok[1]
                if pin in m["pins"]:
                    fail(f"{where}: {macro}: PIN {pin} twice")
                m["pins"][pin] = []
            elif k == "OBS":
                in_obs = True
            elif k == "PORT" and pin is not None:
                in_port, layer = True, None
            elif k == "LAYER" and (in_port or in_obs):
                layer = tok[1]
            elif k == "RECT" and in_port:
                if layer is None:
                    fail(f"{where}: RECT before LAYER")
                try:
                    xy = tuple(float(v) for v in tok[1:5])
                except ValueError:
                    fail(f"{where}: malformed RECT")
                m["pins"][pin].append((layer, xy))
            elif k == "END" and in_port and len(tok) == 1:
                in_port = False
            elif k == "END" and in_obs and len(tok) == 1:
                in_obs = False
            elif k == "END" and pin is not None and len(tok) >= 2 and tok[1] == pin:
                pin = None
    if macro is not None:
        fail(f"{path}: MACRO {macro} has no END")
    return macros


def check_macro(name, m, errors):
    gds = os.path.join(cells_dir, name.lower() + ".gds")
    if not os.path.exists(gds):
        errors.append(f"{name}: no layout {gds}")
        return 0
    ly = pya.Layout()
    ly.read(gds)
    top = ly.cell(name) or ly.top_cell()
    dbu = ly.dbu

    def to_dbu(v):
        return int(round(v / dbu))

    def region(lp):
        li = ly.find_layer(*lp)
        if li is None:
            return pya.Region()
        return pya.Region(top.begin_shapes_rec(li)).merged()

    def labels(lp):
        li = ly.find_layer(*lp)
        out = []
        if li is None:
            return out
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                out.append((t.string, pya.Point(t.x, t.y)))
            it.next()
        return out

    # SIZE = prBoundary box with the origin at 0 0
    if m["size"] is None:
        errors.append(f"{name}: no SIZE")
    else:
        pr = region(PRBOUNDARY)
        want = pya.Box(0, 0, to_dbu(m["size"][0]), to_dbu(m["size"][1]))
        if pr.is_empty():
            errors.append(f"{name}: no prBoundary 189/4 in {gds}")
        elif pr.bbox() != want or pr.count() != 1 or not pr.is_box():
            errors.append(f"{name}: SIZE {m['size'][0]} BY {m['size'][1]} but prBoundary is {pr.bbox().to_dtype(dbu)}")

    metal = {}
    texts = {}
    for lname, (draw, text) in LAYERS.items():
        metal[lname] = region(draw)
        texts[lname] = labels(text)
    label_names = {s for v in texts.values() for s, _ in v}
    if label_names != set(m["pins"]):
        errors.append(f"{name}: LEF pins {sorted(m['pins'])} but layout pin labels {sorted(label_names)}")

    via1 = region(VIA1)

    def net_metal(pin):
        """The metal of the net that carries the pin's label, on each layer,
        following Via1 between Metal1 and Metal2."""
        own = {l: pya.Region() for l in LAYERS}
        for lname in LAYERS:
            pts = [p for s, p in texts[lname] if s == pin]
            for poly in metal[lname].each():
                if any(poly.inside(p) for p in pts):
                    own[lname].insert(poly)
        size = -1
        while size != sum(r.count() for r in own.values()):
            size = sum(r.count() for r in own.values())
            vias = via1.interacting(own["Metal1"]) + via1.interacting(own["Metal2"])
            for lname in LAYERS:
                own[lname] = metal[lname].interacting(vias) + own[lname]
                own[lname].merge()
        return own

    for pin, rects in m["pins"].items():
        if not rects:
            errors.append(f"{name}: PIN {pin} has no RECT")
        if not any(s == pin for v in texts.values() for s, _ in v):
            errors.append(f"{name}: PIN {pin}: no label '{pin}' in the layout")
            continue
        own = net_metal(pin)
        for lname, (x0, y0, x1, y1) in rects:
            if lname not in LAYERS:
                errors.append(f"{name}: PIN {pin}: RECT on {lname} (only Metal1/Metal2 are checked)")
                continue
            r = pya.Region(pya.Box(to_dbu(x0), to_dbu(y0), to_dbu(x1), to_dbu(y1)))
            outside = r - own[lname]
            if not outside.is_empty():
                other = r & (metal[lname] - own[lname])
                errors.append(
                    f"{name}: PIN {pin}: {lname} RECT {x0:g} {y0:g} {x1:g} {y1:g} is not inside the metal "
                    f"of the net labelled {pin} ({outside.area() * dbu * dbu:.4f} um2 outside"
                    + (", on another net's metal" if not other.is_empty() else "") + ")")
    return len(m["pins"])


def main():
    if not lef_path or not cells_dir:
        fail("usage: klayout -zz -r checks/lef_vs_layout.py -rd lef=FILE.lef -rd cells=DIR")
    if not os.path.exists(lef_path):
        fail(f"{lef_path}: no such file")
    macros = parse_lef(lef_path)
    if not macros:
        fail(f"{lef_path}: no MACRO")
    errors = []
    for name in macros:
        before = len(errors)
        n = check_macro(name, macros[name], errors)
        if len(errors) == before:
            print(f"ok {name}: {n} pins")
    for e in errors:
        print(f"lef_vs_layout: FAIL {e}", file=sys.stderr)
    if errors:
        fail(f"{len(errors)} error(s) in {len(macros)} macros")
    print(f"lef_vs_layout: {len(macros)} macros match their layout")


main()

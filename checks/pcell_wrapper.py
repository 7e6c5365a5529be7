"""klayout -zz -r checks/pcell_wrapper.py -rd otadia_cli=PATH -rd out=DIR

The KLayout wrapper, checked from KLayout itself:
 - the Otadia library is registered by the autorun convention (this script
   imports nothing of ours: KLAYOUT_PATH must hold the repo's python/ folder)
   and sits beside the kit's SG13_dev;
 - each PCell's shapes equal, shape for shape, the GDS that the engine's own
   CLI writes for the same string parameters;
 - a bad parameter leaves an empty variant, and the CLI exits non-zero and
   writes nothing.
Prints one line per case and exits non-zero on any failure."""
import os
import subprocess
import sys

import pya

cli = globals().get("otadia_cli")
out_dir = globals().get("out") or "build/checks/pcell"
os.makedirs(out_dir, exist_ok=True)
failures = 0


def result(ok, what):
    global failures
    failures += 0 if ok else 1
    print(("ok   " if ok else "FAIL ") + what)


names = pya.Library.library_names()
result("Otadia" in names, "library Otadia registered by autorun")
result("SG13_dev" in names, "kit library SG13_dev registered beside it")

CASES = [
    ("mos_stack", dict(type="p", topology="series", devices="3", w="0.8u", l="0.13u", fingers="2", gate_order="A,B,C")),
    ("mos_stack", dict(type="n", topology="parallel", devices="2", w="2u", l="0.2u", fingers="3")),
    ("diode", dict(type="n", w="1u", l="0.5u", fingers="2")),
    ("tap", dict(type="p", length="3u")),
]


def shapes_of(layout, cell):
    """Set of (layer, datatype, shape string) over every layer."""
    out = set()
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        for s in cell.shapes(li).each():
            out.add((info.layer, info.datatype, str(s.polygon if not s.is_text() else s.text)))
    return out


for kind, params in CASES:
    ly = pya.Layout()
    ly.dbu = 0.001
    pc = ly.create_cell(kind, "Otadia", params)
    gds = os.path.join(out_dir, f"{kind}.gds")
    args = [cli, "primitive", kind, "-o", gds] + [f"{k}={v}" for k, v in params.items()]
    rc = subprocess.run(args, capture_output=True, text=True).returncode
    ref = pya.Layout()
    ref.read(gds)
    same = rc == 0 and pc is not None and shapes_of(ly, pc) == shapes_of(ref, ref.top_cell()) and len(shapes_of(ly, pc)) > 10
    result(same, f"{kind} {params}: PCell shapes == CLI GDS shapes")

# Library cells as PCells: the same shapes as the CLI's GDS; a size override
# changes them; a bad override is refused.
for name, sizes, cli_sizes in (("inv_x1", "", []), ("nand2_x1", "wp:0.6u", ["wp=0.6u"])):
    ly = pya.Layout()
    ly.dbu = 0.001
    pc = ly.create_cell("cell", "Otadia", {"stdcell": name, "sizes": sizes})
    gds = os.path.join(out_dir, f"{name}.gds")
    repo = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
    rc = subprocess.run([cli, "cell", os.path.join(repo, "cells", name, name + ".sym"), "-o", gds, "--template",
                         os.path.join(repo, "template", "row.tmpl")] + cli_sizes, capture_output=True).returncode
    ref = pya.Layout()
    ref.read(gds)
    same = rc == 0 and pc is not None and len(shapes_of(ly, pc)) > 20 and shapes_of(ly, pc) == shapes_of(ref, ref.top_cell())
    result(same, f"cell {name} sizes='{sizes}': PCell shapes == CLI GDS shapes")
ly = pya.Layout()
a = ly.create_cell("cell", "Otadia", {"stdcell": "inv_x1", "sizes": ""})
b = ly.create_cell("cell", "Otadia", {"stdcell": "inv_x1", "sizes": "wn:0.5u"})
result(shapes_of(ly, a) != shapes_of(ly, b), "cell inv_x1: sizes='wn:0.5u' changes the layout")
bad = ly.create_cell("cell", "Otadia", {"stdcell": "inv_x1", "sizes": "wq:1u"})
result(bad is not None and all(bad.shapes(li).is_empty() for li in ly.layer_indexes()), "cell inv_x1 sizes='wq:1u': refused, empty")

BAD = [("mos_stack", dict(w="abc")), ("mos_stack", dict(w="-1u")), ("mos_stack", dict(w="0.1u")),
       ("diode", dict(type="q")), ("tap", dict(length="0.1u"))]
for kind, params in BAD:
    ly = pya.Layout()
    pc = ly.create_cell(kind, "Otadia", params)
    empty = pc is not None and all(pc.shapes(li).is_empty() for li in ly.layer_indexes())
    gds = os.path.join(out_dir, "bad.gds")
    if os.path.exists(gds):
        os.remove(gds)
    p = subprocess.run([cli, "primitive", kind, "-o", gds] + [f"{k}={v}" for k, v in params.items()],
                       capture_output=True, text=True)
    clear = p.returncode == 1 and "[ERROR PRM-" in p.stderr and not os.path.exists(gds) \
        and not os.path.exists(gds + ".part")
    result(empty and clear, f"bad {kind} {params}: empty PCell, CLI exit {p.returncode}: {p.stderr.strip()}")

# The engine's message reaches a script that calls the binding directly.
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
import otadia  # noqa: E402
try:
    otadia.build("mos_stack", {"w": "abc"})
    result(False, "binding raises EngineError on w=abc")
except otadia.EngineError as e:
    result("PRM-0002" in str(e), f"binding raises EngineError: {e}")

print(f"pcell_wrapper: {failures} failures")
sys.exit(1 if failures else 0)

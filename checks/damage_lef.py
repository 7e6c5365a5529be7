#!/usr/bin/env python3
"""python3 checks/damage_lef.py GOOD.lef BAD.lef [MACRO] [PIN] [DX] [DY]

A planted fault for checks/lef_vs_layout.py: copies GOOD.lef to BAD.lef with
the first RECT of PIN A of MACRO INV_X1 (by default) moved by +1.0 um in x and
y. lef_vs_layout.py must fail on BAD.lef. Exit 1 if the RECT is not found.
"""
import sys


def main(argv):
    if len(argv) < 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    src, dst = argv[1], argv[2]
    macro = argv[3] if len(argv) > 3 else "INV_X1"
    pin = argv[4] if len(argv) > 4 else "A"
    dx = float(argv[5]) if len(argv) > 5 else 1.0
    dy = float(argv[6]) if len(argv) > 6 else 1.0
    lines = open(src).read().split("\n")
    in_macro = in_pin = done = False
    for i, line in enumerate(lines):
        tok = line.split()
        if not tok:
            continue
        if tok[:2] == ["MACRO", macro]:
            in_macro = True
        elif in_macro and tok[:2] == ["END", macro]:
            break
        elif in_macro and tok[:2] == ["PIN", pin]:
            in_pin = True
        elif in_pin and tok[:2] == ["END", pin]:
            break
        elif in_pin and tok[0] == "RECT":
            x0, y0, x1, y1 = (float(v) for v in tok[1:5])
            indent = line[: len(line) - len(line.lstrip())]
            moved = (x0 + dx, y0 + dy, x1 + dx, y1 + dy)
            lines[i] = indent + "RECT " + " ".join(f"{v:.3f}".rstrip("0").rstrip(".") for v in moved) + " ;"
            print(f"damage_lef: {macro}/{pin}: '{line.strip()}' -> '{lines[i].strip()}'")
            done = True
            break
    if not done:
        print(f"damage_lef: no RECT of PIN {pin} in MACRO {macro} in {src}", file=sys.stderr)
        return 1
    with open(dst, "w") as f:
        f.write("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

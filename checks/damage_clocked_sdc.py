#!/usr/bin/env python3
"""damage_clocked_sdc.py IN OUT — a clocked-timing view with every derate
halved (the default and each cell's): the planted fault of
check-fault_clocked_derate_halved. Refuses to write an unchanged copy."""
import re
import sys


def halve_pairs(m):
    f = m.group(2).split()
    return m.group(1) + " ".join(x if i % 2 == 0 else f"{float(x) / 2:g}" for i, x in enumerate(f)) + m.group(3)


text = open(sys.argv[1]).read()
out = re.sub(r"(?m)^(set otadia_clocked_derate_default )(\S+)()$", lambda m: m.group(1) + f"{float(m.group(2)) / 2:g}", text)
out = re.sub(r"(?m)^(set otadia_clocked_derate \{)(.*)(\})$", halve_pairs, out)
if out == text:
    sys.exit(f"damage_clocked_sdc: nothing to halve in {sys.argv[1]}")
open(sys.argv[2], "w").write(out)

#!/usr/bin/env python3
"""drc_where.py RUN_DIR [N]: the first N markers of each violated rule, with coordinates (for debugging layouts)."""
import glob
import sys
import xml.etree.ElementTree as ET

n = int(sys.argv[2]) if len(sys.argv) > 2 else 3
seen = {}
for db in glob.glob(sys.argv[1] + "/*.lyrdb"):
    for it in ET.parse(db).getroot().iter("item"):
        cat = it.findtext("category").strip("'")
        seen[cat] = seen.get(cat, 0) + 1
        if seen[cat] <= n:
            v = it.find("values")
            print(cat, (v[0].text if v is not None and len(v) else "")[:160])

#!/usr/bin/env python3
"""Runs the kit's DRC (run_drc.py --no_density, every other deck on) on a GDS
and judges it by counting the violation items in the report database.

  kit_drc.py GDS RUN_DIR [--topcell NAME] [--expect-fail]

Prints one line per violated rule and exits 0 when the result is the one
expected (clean, or with --expect-fail: at least one violation)."""
import argparse
import glob
import os
import subprocess
import sys
import xml.etree.ElementTree as ET


def kit_path(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("kit_drc: PDK_ROOT is not set")
    return os.path.join(root, "ihp-sg13g2", *parts)


def count_violations(run_dir):
    """{rule: count} over every *.lyrdb the run wrote."""
    counts = {}
    dbs = glob.glob(os.path.join(run_dir, "*.lyrdb"))
    if not dbs:
        raise RuntimeError(f"{run_dir}: the DRC run wrote no .lyrdb report")
    for db in dbs:
        root = ET.parse(db).getroot()
        for item in root.iter("item"):
            cat = (item.findtext("category") or "?").strip("'")
            counts[cat] = counts.get(cat, 0) + 1
    return counts


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("gds")
    ap.add_argument("run_dir")
    ap.add_argument("--topcell")
    ap.add_argument("--expect-fail", action="store_true")
    ap.add_argument("--threads", default="1")
    a = ap.parse_args()
    if not os.path.exists(a.gds):
        sys.exit(f"kit_drc: {a.gds}: no such GDS")
    os.makedirs(a.run_dir, exist_ok=True)
    for old in glob.glob(os.path.join(a.run_dir, "*.lyrdb")):
        os.remove(old)
    cmd = [os.environ.get("PYTHON_EXE", "python3"), kit_path("libs.tech", "klayout", "tech", "drc", "run_drc.py"),
           f"--path={a.gds}", f"--run_dir={a.run_dir}", "--no_density", f"--density_thr={a.threads}"]
    if a.topcell:
        cmd.append(f"--topcell={a.topcell}")
    with open(os.path.join(a.run_dir, "run_drc.log"), "w") as log:
        rc = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT).returncode
    counts = count_violations(a.run_dir)
    total = sum(counts.values())
    for rule, n in sorted(counts.items()):
        print(f"  {rule}: {n}")
    print(f"kit DRC on {a.gds}: {total} violations (run_drc.py exit {rc})")
    if rc not in (0, 1) or (rc == 1) != (total > 0):
        sys.exit(f"kit_drc: run_drc.py exit {rc} disagrees with {total} violations; see {a.run_dir}/run_drc.log")
    if a.expect_fail:
        print("caught" if total > 0 else "MISSED")
        sys.exit(0 if total > 0 else 1)
    sys.exit(0 if total == 0 else 1)


if __name__ == "__main__":
    main()

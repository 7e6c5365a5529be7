#!/usr/bin/env python3
"""Runs the kit's LVS (run_lvs.py) and judges it from its summary, since the
script exits 0 whether the netlists match or not.

  kit_lvs.py GDS NETLIST RUN_DIR --topcell NAME [--expect-fail]
"""
import argparse
import glob
import os
import re
import subprocess
import sys


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("gds")
    ap.add_argument("netlist")
    ap.add_argument("run_dir")
    ap.add_argument("--topcell", required=True)
    ap.add_argument("--expect-fail", action="store_true")
    a = ap.parse_args()
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("kit_lvs: PDK_ROOT is not set")
    for f in (a.gds, a.netlist):
        if not os.path.exists(f):
            sys.exit(f"kit_lvs: {f}: no such file")
    os.makedirs(a.run_dir, exist_ok=True)
    for old in glob.glob(os.path.join(a.run_dir, "*.log")):
        os.remove(old)
    script = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
    cmd = [os.environ.get("PYTHON_EXE", "python3"), script, f"--layout={a.gds}", f"--netlist={a.netlist}",
           f"--run_dir={a.run_dir}", f"--topcell={a.topcell}", "--top_lvl_pins"]
    out = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True).stdout
    with open(os.path.join(a.run_dir, "run_lvs.out"), "w") as f:
        f.write(out)
    status = re.search(r"\|\s*Status\s*\|\s*(PASS|FAIL)\s*\|", out)
    # run_lvs.py names its comparison log after the layout file.
    log = os.path.join(a.run_dir, os.path.splitext(os.path.basename(a.gds))[0] + ".log")
    congratulated = os.path.exists(log) and "Congratulations! Netlists match." in open(log, errors="replace").read()
    if status is None:
        sys.exit(f"kit_lvs: no Status line in run_lvs.py output; see {a.run_dir}/run_lvs.out")
    passed = status.group(1) == "PASS"
    if passed != congratulated:
        sys.exit(f"kit_lvs: summary says {status.group(1)} but {log} disagrees")
    print(f"kit LVS of {a.gds} against {a.netlist}: {status.group(1)}")
    if a.expect_fail:
        print("caught" if not passed else "MISSED")
        sys.exit(0 if not passed else 1)
    sys.exit(0 if passed else 1)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""The power views against the transistor level, on the routed block.

    sim/block_power.py report --lib LIB --netlist ROUTED.v --spef ROUTED.spef --tran-json T.json
        --work DIR --out reports/block_power.md
    sim/block_power.py check  --lib LIB --netlist ROUTED.v --spef ROUTED.spef --work DIR
        [--against reports/block_power.md]

OpenSTA side: Icarus runs flow/block_power_tb.v on the routed netlist with
the cells' Verilog models (views/otadia.v) and dumps a VCD (the vector
sequence of sim/block_tran.py, all 8 vectors one per power-clock period,
repeated); OpenSTA (flow/power.tcl) reads the Liberty, the netlist, the SPEF
and the VCD and prints report_power: internal + switching + leakage. Energy
per vector = total power x the vector period (10 ns at 50 MHz).

Transistor side: sim/block_tran.py run at the Liberty's corner and frequency
(its JSON, --tran-json): the energy all four supplies deliver per vector.

`report` writes both and their difference; `check` compares the OpenSTA side
with a fresh transistor run (--tran-json) or with the transistor figure of
the committed report (--against). Exit 0 within TOLERANCE, 1 beyond it, 2 on
a broken input.
"""
import argparse
import json
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import power_char  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(HERE)
TOLERANCE = 0.20
VECTOR_PERIOD_NS = 10.0      # one vector per power-clock period at 50 MHz (flow/block_power_tb.v, flow/power.tcl)
CYCLES = 100
TRAN_MARK = "transistor-level energy per vector:"


class PowerError(RuntimeError):
    pass


def sta_power(lib, netlist, spef, work):
    """{'internal','switching','leakage','total': W, 'instances': [(name, int, sw, leak, total)]}."""
    work = os.path.abspath(work)
    os.makedirs(work, exist_ok=True)
    vcd = os.path.join(work, "block.vcd")
    vvp = os.path.join(work, "tb.vvp")
    r = subprocess.run(["iverilog", "-gspecify", f"-DVCD_FILE=\"{vcd}\"", f"-Pblock_power_tb.CYCLES={CYCLES}",
                        "-o", vvp, os.path.join(REPO, "flow", "block_power_tb.v"), netlist,
                        os.path.join(REPO, "views", "otadia.v")], capture_output=True, text=True)
    if r.returncode != 0:
        raise PowerError(f"iverilog failed on {netlist}: {r.stderr.strip()[-800:]}")
    r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, cwd=work)
    if r.returncode != 0 or not os.path.exists(vcd):
        raise PowerError(f"vvp gave no VCD ({vcd}): {r.stdout[-400:]}{r.stderr[-400:]}")
    env = dict(os.environ, OTADIA_LIB=lib, OTADIA_NETLIST=netlist, OTADIA_SPEF=spef, OTADIA_VCD=vcd,
               OTADIA_SCOPE="block_power_tb/dut")
    r = subprocess.run(["sta", "-no_init", "-exit", os.path.join(REPO, "flow", "power.tcl")],
                       capture_output=True, text=True, env=env)
    log = r.stdout + r.stderr
    open(os.path.join(work, "sta_power.log"), "w").write(log)
    bad = [l for l in log.splitlines() if re.search(r"\b(warning|error)\b", l, re.I)]
    if r.returncode != 0 or bad:
        raise PowerError(f"OpenSTA on {lib}: " + "; ".join(bad[:4] or [f"exit {r.returncode}"]))
    m = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", log, re.M)
    a = re.search(r"Annotated (\d+) pin activities", log)
    if not m or not a:
        raise PowerError(f"OpenSTA printed no power total or no annotated activities (log {work}/sta_power.log)")
    res = dict(zip(("internal", "switching", "leakage", "total"), map(float, m.groups())))
    res["annotated"] = int(a.group(1))
    res["instances"] = [(f[4], *map(float, f[:4])) for f in (l.split() for l in log.splitlines())
                        if len(f) == 5 and re.fullmatch(r"u_\w+", f[4])]
    return res


def gross_liberty(lib, out):
    """A copy of lib with the load's 1/2 C V^2 (V the VPHI voltage_map) added
    back into every rise_power/fall_power value: internal_power as the whole
    energy of the switching clock, the first attempt's bookkeeping, under which
    report_power counts the load twice (its switching power adds it again)."""
    text = open(lib).read()
    v = float(re.search(r"voltage_map \(VPHI, ([\d.]+)\);", text).group(1))

    def add(m):
        loads = [float(x) for x in m.group(2).split(",")]
        vals = [float(x) for x in m.group(4).split(",")]
        new = ", ".join(f"{e + 0.5 * c * v * v:.7f}" for e, c in zip(vals, loads))  # pF x V^2 = pJ
        return m.group(1) + m.group(2) + m.group(3) + new + m.group(5)
    g, n = re.subn(r'((?:rise_power|fall_power) \(\w+\) \{\s*index_1 \(")([^"]*)("\);\s*values \(")([^"]*)("\))',
                   add, text)
    if not n:
        raise PowerError(f"{lib}: no internal_power tables")
    open(out, "w").write(g)


def per_vector_fj(watts):
    return watts * VECTOR_PERIOD_NS * 1e-9 * 1e15


def verdict(sta_fj, tran_fj):
    d = sta_fj / tran_fj - 1
    return d, abs(d) <= TOLERANCE


def tran_figure(path):
    t = json.load(open(path))
    if t["wrong"]:
        raise PowerError(f"{path}: the transistor-level run has wrong logic ({t['wrong']} vectors)")
    return t


def cmd_report(a):
    s = sta_power(a.lib, a.netlist, a.spef, a.work)
    t = tran_figure(a.tran_json)
    ideal = tran_figure(a.ideal_json) if a.ideal_json else None
    tran = t["total"] * 1e15
    tot = per_vector_fj(s["total"])
    d, ok = verdict(tot, tran)
    gross_lib = os.path.join(a.work, "gross.lib")
    gross_liberty(a.lib, gross_lib)
    g = per_vector_fj(sta_power(gross_lib, a.netlist, a.spef, os.path.join(a.work, "gross"))["total"])
    stages = ", ".join(t.get("input_stages") or []) or "none (ideal sources)"
    lines = ["# Block power: the Liberty power views in OpenSTA against the transistor level", "",
             "Generated by `make power-report` (sim/block_power.py report); every figure is printed by a command.",
             f"OpenSTA `report_power` on the routed otadia_block ({os.path.basename(a.lib)}, the SPEF's parasitics, "
             "10 fF on each output),",
             f"activity from a VCD of Icarus on the routed netlist (flow/block_power_tb.v: the 8 vectors of "
             f"sim/block_tran.py, one per {VECTOR_PERIOD_NS:g} ns power-clock period, cyclic, {CYCLES} times); "
             f"energy per vector = power x {VECTOR_PERIOD_NS:g} ns.",
             f"Transistor level: sim/block_tran.py on the same routed block ({t['corner']} {t['temp']:g} C, "
             f"{t['freq'] / 1e6:g} MHz, the Liberty's corner), every supply (VPHI, VPHIB, VSS, VDD), each cell on "
             "its own sources (--per-instance);",
             f"each input pin driven through {stages} on supplies of their own (--input-stages), as the "
             "characterization drives a cell's inputs;",
             "the input drivers' energy is in neither figure (report_power has no driver for a primary input).", "",
             "| | internal | switching | leakage | total |", "|---|---|---|---|---|",
             "| OpenSTA, fJ per vector | " + " | ".join(f"{per_vector_fj(s[k]):.3f}" for k in
                                                     ("internal", "switching", "leakage", "total")) + " |", "",
             f"OpenSTA: {s['annotated']} pin activities annotated from the VCD.",
             f"{TRAN_MARK} {tran:.3f} fJ ({t['corner']} {t['temp']:g} C, {t['freq'] / 1e6:g} MHz, inputs through "
             f"{stages}; per supply: " + ", ".join(f"{k} {v * 1e15:.3f}" for k, v in t["per_supply"].items()) + " fJ)",
             f"OpenSTA against the transistor level: {tot:.3f} fJ against {tran:.3f} fJ per vector, {100 * d:+.1f} % "
             f"({'within' if ok else 'BEYOND'} the {100 * TOLERANCE:g} % of check block_power_view)."]
    if ideal:
        it = ideal["total"] * 1e15
        lines.append(f"The same block with ideal 0/1.2 V sources on its input pins (the bench of "
                     f"reports/block_energy.md, at {ideal['corner']} {ideal['temp']:g} C): {it:.3f} fJ per vector; "
                     f"OpenSTA against it: {100 * (tot / it - 1):+.1f} %.")
    sweep = power_char.depth_sweep(a.pex, t["corner"], t["temp"])
    lines += ["", "Why a table over load cannot reach it: the energy of a 2PASCL transition grows the later the input "
              "arrives on the evaluation",
              "ramp, i.e. with the logic depth in front of the cell within one evaluation phase "
              "(sim/power_char.py depth_sweep: INV_X1 with 12 fF,",
              "its input through N INV_X1 with 2 fF each from an ideal source, energy over one toggle pair, all "
              "its supplies): "
              + ", ".join(f"N = {n}: {e:.3f} fJ" for n, e in sweep) + ".",
              "The Liberty is characterized at N = 2 (sim/power_char.py); in the block the cells sit at N = 2 to 5 "
              "(the chain u_inv1..u_inv4, u_inv5 after u_nand1),",
              "and with ideal input sources the cells on the input pins sit at N = 0.", ""]
    lines += ["The same Liberty with the load's 1/2 C V^2 left in internal_power (the whole energy of the switching "
              "clock), so that",
              f"report_power's switching power counts the load a second time: {g:.3f} fJ per vector, "
              f"{100 * (g / tran - 1):+.1f} % against the transistor level.", "",
              "Per instance, fJ per vector (OpenSTA's split; the transistor level per cell, its own supplies):", "",
              "| instance | internal | switching | leakage | OpenSTA total | transistor | OpenSTA - transistor |",
              "|---|---|---|---|---|---|---|"]
    pi = {k: v * 1e15 for k, v in t.get("per_instance", {}).items()}
    for name, i, sw, lk, tt in sorted(s["instances"], key=lambda x: -pi.get(x[0], 0.0)):
        if name in pi:
            lines.append(f"| {name} | {per_vector_fj(i):.3f} | {per_vector_fj(sw):.3f} | {per_vector_fj(lk):.3f} | "
                         f"{per_vector_fj(tt):.3f} | {pi[name]:.3f} | {per_vector_fj(tt) - pi[name]:+.3f} |")
    lines += ["", "The multiplier (issue 13) is not compared: its FA_X1 is not in the library yet."]
    text = "\n".join(lines) + "\n"
    with open(a.out + ".tmp", "w") as f:
        f.write(text)
    os.replace(a.out + ".tmp", a.out)
    print(text, end="")
    return 0 if ok else 1


def cmd_check(a):
    if a.tran_json:
        tran, where = tran_figure(a.tran_json)["total"] * 1e15, a.tran_json
    else:
        m = re.search(re.escape(TRAN_MARK) + r" ([\d.]+) fJ", open(a.against).read())
        if not m:
            raise PowerError(f"{a.against}: no '{TRAN_MARK}' line (run make power-report)")
        tran, where = float(m.group(1)), a.against
    s = sta_power(a.lib, a.netlist, a.spef, a.work)
    tot = per_vector_fj(s["total"])
    d, ok = verdict(tot, tran)
    print(f"block_power_view: OpenSTA {tot:.3f} fJ per vector (internal {per_vector_fj(s['internal']):.3f}, switching "
          f"{per_vector_fj(s['switching']):.3f}, leakage {per_vector_fj(s['leakage']):.3f}) against the transistor "
          f"level {tran:.3f} fJ ({where}): {100 * d:+.1f} %, {'within' if ok else 'BEYOND'} {100 * TOLERANCE:g} %")
    return 0 if ok else 1


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    for name in ("report", "check"):
        p = sub.add_parser(name)
        p.add_argument("--lib", required=True)
        p.add_argument("--netlist", required=True)
        p.add_argument("--spef", required=True)
        p.add_argument("--work", required=True)
        if name == "report":
            p.add_argument("--tran-json", required=True, help="sim/block_tran.py --per-instance --input-stages ...")
            p.add_argument("--ideal-json", help="the same run with ideal sources on the input pins (shown beside)")
            p.add_argument("--out", required=True)
            p.add_argument("--pex", required=True, help="the extracted cells (the depth sweep)")
        else:
            p.add_argument("--tran-json", help="a fresh sim/block_tran.py run (else the figure of --against)")
            p.add_argument("--against", default=os.path.join(REPO, "reports", "block_power.md"))
    a = ap.parse_args()
    for f in [a.lib, a.netlist, a.spef] + ([a.tran_json] if a.tran_json else [a.against]):
        if not os.path.exists(f):
            print(f"block_power: {f}: no such file", file=sys.stderr)
            sys.exit(2)
    try:
        sys.exit(cmd_report(a) if a.cmd == "report" else cmd_check(a))
    except (PowerError, OSError, ValueError, KeyError) as e:
        print(f"block_power: {e}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()

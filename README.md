# Otadia

A standard-cell library of **2PASCL** (two-phase clocked adiabatic static CMOS
logic) for IHP SG13G2, and the C++17 engine that generates it: a symbolic
transistor layout goes in, SG13G2 geometry comes out. A thin Python wrapper
registers the engine as KLayout PCells (library `Otadia`) beside the kit's
`SG13_dev`.

## Set-up and use (fresh machine of this kind)

```
make        # builds the engine, the PCell library and every cell and view
make test   # runs every check, one line each, ending "N passed, N failed"
```

Both need `PDK_ROOT` (with `ihp-sg13g2`) and `PYTHON_EXE` (the kit's Python for
`run_drc.py`/`run_lvs.py`), as set on this kind of machine. Missing Debian
packages (cmake, g++, klayout, bc) are installed by `checks/ensure_tools.sh`,
which `make` runs first. Everything generated goes to `build/` (ignored).

## Layout

| folder | what |
|---|---|
| `engine/` | C++17 engine (`include/otadia`, `src`, `cli`, `tests` for CTest) |
| `python/` | the KLayout wrapper: `otadia/` (ctypes binding, PCells), `pymacros/` (autorun) |
| `template/row.tmpl` | the row template: site, tracks, rails, wells, tap pitch, each value with its reason |
| `docs/symbolic-format.md` | the symbolic layout format |
| `checks/` | kit DRC/LVS glue, the primitive sweep, the planted faults, the `make test` runner |
| `tests/cases/` | inputs the project writes itself (malformed symbolic files and templates with expected messages) |

## The engine

- Rule values are read at run time from the kit's DRC JSON
  (`libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json`) and layer
  numbers from `libs.tech/klayout/tech/sg13g2.lyp`, by the kit's names.
- The CLI writes GDS with the engine's own GDSII writer (to a temporary file,
  renamed into place, so a failure leaves nothing behind):

```
build/engine/otadia primitive mos_stack -o stack.gds type=p topology=series devices=3 w=0.8u fingers=2 gate_order=A,B,C
build/engine/otadia primitive diode -o d2.gds type=n w=1u l=0.5u fingers=2
build/engine/otadia primitive tap -o tap.gds type=p length=3u
build/engine/otadia limits
```

- Messages are module-tagged and numbered: `[ERROR PRM-0010] w = 0.1u is below the minimum 0.3u ...`.

## The PCells in KLayout

Every parameter is a string (`'0.5u'`, `'series'`, `'n'`, `'2'`).

- Autorun: `KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout:<checkout>/python klayout`
  registers `Otadia` beside `SG13_dev`.
- Batch: in a `klayout -zz` script, `sys.path.insert(0, "<checkout>/python"); import otadia; otadia.register()`.

A bad parameter leaves the variant empty with the engine's message shown by
KLayout; the CLI exits 1 and writes nothing.

Primitives: `mos_stack` (type n/p, topology series/parallel, devices 1-8, w per
finger >= 0.3u, l >= 0.13u, fingers 1-16, gate_order), `diode` (the 2PASCL MOS
diode: gate tied to drain; D on Metal2, S on Metal1), `tap` (ntap/ptap strip,
length >= 0.41u, the Act.d minimum).
The generator's W minimum is 0.3 µm, the narrowest diffusion that holds a
contact (Cnt.a + 2·Cnt.c), not the kit's 0.15 µm Act.a.

## Checks (`make test`)

| check | what it shows |
|---|---|
| `unit_tests` | CTest: kit reader, template consistency, symbolic parser errors (every `tests/cases/sym_bad_*.sym` against its `.expect`), placement, geometry invariants of 542 primitives |
| `pcell_wrapper` | autorun registration beside SG13_dev; PCell shapes equal the CLI's GDS; bad parameters refused |
| `sweep_drc` | kit `run_drc.py --no_density` (all other decks on) on 25 primitive instances: zero violations |
| `sweep_lvs` | kit `run_lvs.py` against a netlist written from the parameters: PASS (read from the summary) |
| `fault_drc_narrow` | a Metal1 column narrowed below M1.a: DRC must fail |
| `fault_lvs_nocont` | a gate contact removed: LVS must fail |

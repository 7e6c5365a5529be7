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

`make` runs `checks/ensure_tools.sh` first: it checks every tool and variable
up front, one clear message for each one missing, and installs what Debian
(cmake, g++, bc, klayout, magic, ngspice, iverilog) and pip (numpy, matplotlib)
provide. OpenROAD (`openroad`) and OpenSTA (`sta`) must be on `PATH`. Every
step of `make` prints one line with its time (`make cells: done in 0.3 s`).
Everything generated goes to `build/` (ignored).

| variable | what |
|---|---|
| `PDK_ROOT` | folder holding `ihp-sg13g2` (the kit: rules, layers, DRC/LVS decks, Magic tech, stdcell LEF/GDS) |
| `PYTHON_EXE` | the kit's Python for `run_drc.py`/`run_lvs.py` |
| `FLOW_HOME` | OpenROAD-flow-scripts' `flow/`: the block's RC rules `$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules` (without it OpenROAD stops at "Can't open extraction model file") |
| `JOBS` | parallel jobs of `make test` and the engine build (default `nproc`, which follows the CPU affinity mask, e.g. `taskset`) |
| `OTADIA_SIM_JOBS` | parallel ngspice runs of the benches and characterization (default: the CPUs of the affinity mask, `os.sched_getaffinity`; a cgroup CPU quota is not read, set it then) |
| `OTADIA_LIB` | the `libotadia.so` the KLayout wrapper loads (default `build/engine/libotadia.so` of its checkout) |
| `OTADIA_ROUTER_TRACE` | debugging: for a net that cannot be routed, the router prints every grid node it reached and the targets |
| `OTADIA_KEEP_UNROUTED` | debugging: a cell that cannot be routed is also written as `OUT.unrouted.gds` (never under the real name) |
| `OTADIA_ROUTER_CUTS` | debugging: before negotiated routing, for every cut between two slots, the nets that must cross it and the free horizontal steps per track on Metal1 and Metal2 (at most every other Metal2 track can carry one: a cut that needs more than the free Metal1 tracks plus those cannot be wired by any router on these tracks) |

## Layout

| folder | what |
|---|---|
| `engine/` | C++17 engine (`include/otadia`, `src`, `cli`, `tests` for CTest) |
| `python/` | the KLayout wrapper: `otadia/` (ctypes binding, PCells), `pymacros/` (autorun) |
| `template/row.tmpl` | the row template: site, tracks, rails, wells, tap pitch, each value with its reason |
| `docs/symbolic-format.md` | the symbolic layout format |
| `cells/<name>/` | one cell: `<name>.sym` (symbolic source, sizes as `set` lines, the design reasoning in comments), `<name>.cdl` (the hand-written reference netlist) and `<name>.toml` (its declaration: the function of each output, or `ff` for a flip-flop, the kit cell of the same function (`kit`), or, where the kit has none, `kit_netlist`: a SPICE subcircuit in the folder, e.g. `ha_x1.kit.sp`, of the kit cells that yosys/abc map the function to, X cards in the kit CDL's port order; bench options; see `sim/cells.py`). Every bench, the characterization, the Verilog model, the datasheet and the per-cell checks derive from these files: adding a cell means adding its folder |
| `sim/` | the cell declarations (`cells.py`), Magic extraction (`pex.py`, with `checks/pex.tcl`) and the 2PASCL ngspice benches (`twopascl.py`: chain, truth (any combinational cell), fmax, energy; `dff_test.py`: the flip-flops' shift register; `ff_char.py`: their setup, hold and clock-to-Q) |
| `views/` | committed generated views: `otadia.lef` (engine), `otadia_tt_1p20V_25C.lib`, `otadia_ss_1p08V_125C.lib`, `otadia_ss_1p08V_m40C.lib`, `otadia_ff_1p32V_m40C.lib` (our ngspice characterization), `otadia.v` (models with specify), `datasheets/<CELL>.md` |
| `flow/` | the OpenROAD flow for any design: `design.tcl` (OpenROAD), `design.sh` (`make design`: synthesis to verdicts), `netlist.py` (Verilog/SPEF readers), `block.v` (structural Verilog), `block_kit.v` (the same from kit cells), `merge.py` (DEF + cell GDS in KLayout), `block_spice.py` (LVS reference from Verilog + CDLs), `sta.tcl`, `block_tb.v` (Icarus) |
| `reports/` | short generated reports (`make reports`): energy per cycle beside the kit's inverter, fmax per corner; `make cell-reports` (part of `make reports`, `sim/cell_reports.py`, `sim/cell_reports.mk`): `cell_energy.md` (every combinational cell beside its toml's kit cell at 1, 10, 50, 100 MHz; HA_X1 beside `sg13g2_xor2_1 + sg13g2_and2_1`, its `kit_netlist`, all kit cells extracted and on one VDD/VSS at 1.2 V DC, energy summed over them, and the XOR2 cells as the second document's Table 2) and `logic_depth.md` (stages a signal ripples through per evaluation phase, per corner) |
| `checks/` | kit DRC/LVS glue, the primitive sweep, cell contexts and abutment array, planted faults, the `make test` runner |
| `tests/cases/` | inputs the project writes itself (malformed symbolic files and templates with expected messages) |

## The engine

- Rule values are read at run time from the kit's DRC JSON
  (`libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json`) and layer
  numbers from `libs.tech/klayout/tech/sg13g2.lyp`, by the kit's names.
- The CLI writes GDS (and LEF) with the engine's own writer, safely: the file
  is complete in memory first (names, texts and every GDSII record length
  checked: a record over 65,534 bytes, a cell name over 255 characters or a
  label over 1,024 is an error, never a file a reader refuses), then written to
  a temporary file beside the target and renamed over it only when the target
  does not exist or is a regular file. A symbolic link, directory, device,
  FIFO or socket is refused (`[ERROR CLI-0024]`/`-0021`/`-0025`), and so is
  `-o` naming an input (`CLI-0026`, compared by device and inode). Any failure
  (bad input, parameters, routing) leaves whatever was at the output path
  untouched and no temporary file behind:

```
build/engine/otadia primitive mos_stack -o stack.gds type=p topology=series devices=3 w=0.8u fingers=2 gate_order=A,B,C
build/engine/otadia primitive diode -o d2.gds type=n w=1u l=0.5u fingers=2
build/engine/otadia primitive tap -o tap.gds type=p length=3u
build/engine/otadia limits        # primitive limits, and per-row finger widths of a cell from the template
build/engine/otadia eq3 10f -0.4 0.4 0.6 0.6   # SI suffixes (a f p n u m k M G T), units F/V optional
build/engine/otadia --version
```

- Exit status: 0 done, 1 an error (`[ERROR MOD-NNNN] file:line: ...`), 2 a
  usage error that says what is wrong (`[ERROR CLI-0014] 'cell' needs -o
  OUT.gds`, an unknown command or option), then the usage. Messages never echo
  raw input bytes (`\xNN` instead).
- `otadia cell` works from any folder: without `--template` the row template
  is `template/row.tmpl` of the checkout holding the `.sym` (searched upwards),
  else of the checkout the binary was built from; none found is an error
  naming `--template`.
- `otadia limits` states the cell rows' real maxima, found by asking the cell
  generator with the template: `cell_w_max_nrow`
  and `cell_w_max_prow`; wider devices use `nf`. `w_max 20u` is the
  primitives' limit.

- Messages are module-tagged and numbered: `[ERROR PRM-0010] w = 0.1u is below the minimum 0.3u ...`.
- Cells: `build/engine/otadia cell cells/inv_x1/inv_x1.sym -o inv.gds [wn=0.6u ...]` (size overrides
  replace the cell's `set` values). A net the router cannot wire is reported, the run ends with
  `[ERROR RTE-0001] FILE: cell NAME: N net(s) not routed` and nothing is written
  (`OTADIA_KEEP_UNROUTED=1` also writes `OUT.unrouted.gds` for inspection, under another name).
- Routing: nets are wired one after another on the tracks (Metal1 along, Metal2 across the row),
  a few attempts with the failed nets first. A cell that does not route so is routed again at
  **full effort**: Metal1 jogs to the next track and Metal2 along a track (each dearer than a via
  pair, so only where the plain way is blocked), and **rip-up and reroute**: a net that finds no
  way is wired through other nets' wiring at a cost per net crossed, those nets are ripped up and
  queued again, and every grid node where nets fought costs more afterwards (negotiated
  congestion, as in PathFinder), so that two nets do not swap the same tracks forever; the
  number of rip-ups is bounded. A cell that this does not route either is routed by
  **negotiated congestion** (PathFinder proper): every net is wired again in every round (at most
  150), through the others' wiring where that is cheaper, a step costing (length + history) ×
  (1 + present × nets crossed), `present` growing by 1.1 per round, history growing on every
  grid node still shared at the end of a round; a run ends at the first round without a
  conflict, and up to three runs are made (nets in order, in reverse order, history twice as
  fast). A pin's free Via1 landing may move there to another terminal of its net (the first
  terminal in order may sit where every track is needed). A cell that says `wiring tight` is
  wired there with tight wire (Metal2 on every track, see the symbolic format): the full adder
  (48 devices) routes only so. Negotiation comes last, so every cell that rip-up wires keeps its
  wiring; if it fails too, the report is rip-up's. A cell that routes plainly keeps its wiring
  byte for byte. Every space check looks only at the shapes near the piece (bucketed by slot),
  and a piece's clearance of the fixed shapes is remembered: a 48-device cell goes through all
  stages in about 20 to 80 s (`[INFO CEL-0008]` names the stage that wired a cell,
  `RTR-0002`/`RTR-0003` the negotiation's outcome).
- Scale: a cell holds at most **64 devices** (`SYM-0050` at the 65th, before any placement or
  routing; the library's cells have a few dozen at most and the router's time grows fast beyond
  that), a row at most 2,500 slots, a symbolic file at most 1 MiB with lines of at most 1,000
  characters. A cell of more than 32 devices prints `[INFO CLI-0005]` before routing, and a
  generation longer than 2 s its time (`CLI-0006`).

## Cells (first release)

2PASCL cells: static CMOS with the power clock VPHI as supply and VPHIB as
ground, a pMOS diode D1 from the output to VPHI (hold-phase discharge) and an
nMOS diode D2 beside the nMOS tree to VPHIB (evaluation-phase discharge); the
reasoning is written in each `.sym`.

| cell | what |
|---|---|
| `INV_X1`, `NAND2_X1`, `BUF_X1` | 2PASCL logic (BUF = two 2PASCL inverters) |
| `INV_X2`, `INV_X4`, `NOR2_X1`, `AND2_X1` | 2PASCL drives and gates (AND2 = NAND2 stage + INV stage) |
| `XOR2_8T_X1` | the second document's "Dsg 4": Wang et al.'s 6-transistor XOR with D1/D2 only at its inverter (8 transistors) |
| `XOR2_15T_X1` | the second document's "Dsg 1" (= the first's Fig. 16): inverters A->AN, B->BN with D1 each, the complementary XOR stage, one D2 on the shared nMOS node, no diode on Y (15 transistors) |
| `HA_X1` | half adder: the XOR2_15T network for S and CO = NOR2(AN, BN) from its inverters, both two stages from the pins, the pins driving gates only |
| `TAP` | n-tap to VPHI, p-tap to VSS (a Via1 and a Metal2 stub to the VSS rail); the block PDN joins the VSS and VDD Metal2 rails to the ring at the row ends |
| `FILL1`, `FILL2`, `FILL4` | rails, NWell and pSD only |
| `TIEHI` | output follows VPHI through an always-on pMOS (gate on VSS): a driven pMOS never conducts |
| `TIELO` | output held at VSS (0 V DC) by an nMOS whose gate is on the always-on VDD |
| `HEADER_X1/X2/X4` | power switch: pMOS (4/8/16 fingers of 0.71 µm) from the true VPHI (the cell's rail) to the virtual `VVPHI` (a pin); `SLEEP` = 0 (VSS level) on, 1 (VDD level) off |
| `FOOTER_X1/X2/X4` | power switch: nMOS (2/4/8 fingers of 2.35 µm) from the true VPHIB (the cell's rail) to the virtual `VVPHIB` (a pin); `SLEEPB` = 1 (VDD level) on, 0 (VSS level) off |
| `DFF_X1` | master-slave D flip-flop (40 sites): `Q` takes `D` at the **falling** edge of `CLK`; `CLK` (0 / 1.2 V) has the power clocks' period and is high in every evaluation phase, so it captures at the evaluation peak and `Q` shows the bit from the next peak on (see "The flip-flop" below) |

The row (template/row.tmpl, v2): 0.48 µm site, 11 Metal1 tracks of 0.42 µm = 4.62 µm,
VPHIB and VPHI Metal1 rails on the bottom and top edges, the always-on VSS and VDD
as Metal2 rails on the bottom and top edges (no Metal1 rail crosses the n row),
NWell from 3.03 µm (the p devices of 2PASCL are small, D2 is the large one), every
gate pad on track 7, taps every 72 sites. An n finger holds up to 2.35 µm (v1: 0.61),
a p finger 0.71 µm (`otadia limits`). Area against the kit (printed by `area_table`):
INV_X1 7 sites (2.85x `sg13g2_inv_1`), NAND2_X1 8 (2.44x), BUF_X1 10 (3.06x), TAP 2.

In KLayout the cells are the PCell `cell` of the Otadia library:
`stdcell='nand2_x1'`, `sizes='wp:0.5u,wd2:2u'`. `sizes` takes only the cell's own `set`
names, each once (`[ERROR PCL-0011]`, `PCL-0012`); a NUL in any parameter is an error; the
checkout may lie under a path with spaces (the engine gets the paths as separate arguments,
`otadia_cell` of the C ABI).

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

`make test` ends with each build stage's wall time, the checks' time per group, the
characterization's share of the whole run (its four corners run side by side; the
longest is its wall time) and "N passed, N failed". CI runs it on a clean clone on
2 cores within 55 min; measure as CI does: `git clone . /tmp/ci && cd /tmp/ci &&
taskset -c 0,1 make test`.

| check | what it shows |
|---|---|
| `unit_tests` | CTest: kit reader, template consistency, symbolic parser errors (every `tests/cases/sym_bad_*.sym` against its `.expect`), placement, geometry invariants of 542 primitives, the GDSII writer's limits and safe writes (`test_gds`) |
| `fuzz_cli` | the fuzz corpus (below) through the sanitizer build of the CLI |
| `fuzz_writes` | one case per unsafe write, through the sanitizer build |
| `fuzz_pcell` | bad parameters of every PCell (the Python layer and the KLayout variant) refused with a tagged message and an empty variant; the wrapper from a checkout path with spaces gives the same shapes |
| `fault_fuzz_output_removed`, `fault_fuzz_raw_echo` | planted: the same checker against a stand-in engine (`checks/fuzz_unsafe_engine.sh`) that removes the output after a failure / echoes its raw input: must be caught |
| `pcell_wrapper` | autorun registration beside SG13_dev; PCell shapes equal the CLI's GDS; bad parameters refused |
| `sweep_drc` | kit `run_drc.py --no_density` (all other decks on) on 25 primitive instances: zero violations |
| `sweep_lvs` | kit `run_lvs.py` against a netlist written from the parameters: PASS (read from the summary) |
| `fault_drc_narrow` | a Metal1 column narrowed below M1.a: DRC must fail |
| `fault_lvs_nocont` | a gate contact removed: LVS must fail |
| `cells_drc_contexts` | kit DRC, zero: every cell between two TAP cells |
| `cells_drc_array` | kit DRC, zero: every cell beside every cell in R0 and MY, rows stacked R0/MX, TAP columns (a pair wider than the 70 sites between two TAP columns cannot abut in a placed row and is left out; the count and the pairs are printed: INV_X4 with most cells, and DFF_X1 (40 sites) beside itself (80), INV_X2, INV_X4 and HEADER_X4) |
| `lvs_<cell>` | kit LVS PASS: TAP, cell, TAP against the hand CDL (cells without devices: INV_X1, cell, TAP) |
| `fault_inv_diode_lvs` | the INV with D1's gate contact removed must fail LVS |
| `area_table` | cell, sites, area, kit cell of the same function, its area, ratio (printed at the end); a `kit_netlist` counterpart's area is the sum of its kit cells' LEF areas (abutted, no wiring) |
| `chain_tt27`, `chain_ss125`, `chain_ss27` | 4 x extracted INV_X1, 0.01 pF, 50 MHz: right logic at every stage and every evaluation peak (mos_tt 27 C, mos_ss 125 C, mos_ss 27 C) |
| `tt_<cell>_tt27`, `tt_<cell>_ss125`, `tt_<cell>_ss27` | every combinational cell (a function and inputs in its `.toml`), extracted, each input through two extracted INV_X1 (or the `.toml`'s `input_stages`: INV_X4 is driven by INV_X1, INV_X2), 0.01 pF on each output (with `load_inv = true`, each output also into a further INV_X1, the next stage, that must be right too), 50 MHz: the full truth table over a de Bruijn order of the input vectors (every vector-to-vector transition, every vector held), right by the logic criterion at every evaluation peak after two input periods |
| `drive_x4_tt27`, `drive_x4_ss125`, `drive_x4_ss27` | INV_X1, INV_X1, INV_X2, INV_X4 (extracted), 50 MHz, the load on the INV_X4: every stage right at every evaluation peak at 0.1, 0.2 and 0.5 pF (mos_tt 27 C, mos_ss 125 C) and at 0.1 pF (mos_ss 27 C; 0.2 and 0.5 pF are not reached there, see `cells/inv_x4/inv_x4.sym`) |
| `corners_tt25`, `corners_ss125`, `corners_ssm40`, `corners_ffm40`, `corners_ss27` | the 4-chain at every corner of the Liberty set, the clocks and inputs scaled with the corner's supply (mos_tt 1.2 V 25 °C, mos_ss 1.08 V 125 °C, mos_ss 1.08 V −40 °C, mos_ff 1.32 V −40 °C) and mos_ss 1.08 V 27 °C: one row of `reports/corners.md` re-simulated (its verdict at 50 MHz, right at its fmax, wrong at its first wrong step), and the report's worst slow corner is one the Liberty names. `make corners-report` writes the report (the scan from 5 MHz up); a corner where 50 MHz does not work stays in it with its fmax (mos_ss 1.08 V −40 °C) |
| `fault_corners_fmax_edited` | the report with the −40 °C fmax raised one step: `corners_ssm40` must fail |
| `fault_chain_vphib_open` | an INV whose D2 is cut from VPHIB (Via1s on the rail removed): the chain must give the wrong logic |
| `fmax` | highest transition frequency (5 MHz steps) with the right logic, per corner (printed at the end) |
| `logic_depth_tt27`, `logic_depth_ss125`, `logic_depth_ss27` | INV_X1 and NAND2_X1 (via A and via B, the other input on a TIEHI) chains at 50 MHz, 10 fF and a gate on every node: the depth must be >= 1 and equal `reports/logic_depth.md` (tt27 also re-run 4x finer, reltol 1e-5: same depth) |
| `cell_energy_row` | the INV_X1 10 MHz row of `reports/cell_energy.md` re-run: every figure within 1 % or 0.02 fJ, same verdicts |
| `kit_synth` | every `kit_netlist` holds the kit cells (which, how many) that yosys/abc map the cell's toml function to on the kit Liberty `sg13g2_stdcell_typ_1p20V_25C.lib` (`sim/kit_cells.py synth`); `fault_kit_synth_other_cell` (HA_X1's and2_1 replaced by nand2_1) must fail it |
| `cell_energy_composite` | the HA_X1 10 MHz row of `reports/cell_energy.md` re-run beside its composite kit counterpart: figures within 1 % or 0.02 fJ, same verdicts; `fault_kit_netlist_swapped` (S and CO swapped on the kit cells' outputs: kit logic WRONG) must fail it; `fault_kit_netlist_unknown_cell` (`sg13g2_and2_9`): the declaration is refused with the file and line of its X card |
| `energy` | the energy tables and equation (3) (written to `build/reports/energy.md`; the committed copy is `reports/energy.md`) |

## Views (`views/`)

`make` generates every view into `build/views/` (plus pictures in
`build/views/img`, not committed); `make test` checks that the committed
`views/` **equal** a fresh generation byte for byte (`views_equal`), so every
landing regenerates and compares them. After a deliberate change,
`make views-update` copies the fresh set into `views/`.

- **LEF** (`otadia lef`): `SITE otadia_core` 0.48 x 4.62 µm; one `MACRO` per cell
  from the same geometry as the GDS (CLASS CORE, WELLTAP for TAP, SPACER for
  fillers, TIEHIGH/TIELOW), signal pins on their Metal1 pin shapes, VPHI/VDD
  `USE POWER`, VPHIB/VSS `USE GROUND` on their rails, OBS for all other metal.
- **Liberty** (`sim/characterize.py`, ngspice in parallel, progress per cell
  with its seconds and, per corner, a summary line `characterize ss: N s,
  HA_X1 30 %, ...`): four corners, each at its own supply (every deck level,
  input swing and threshold in volts, `voltage_map`, `nom_voltage`,
  `operating_conditions`): `otadia_tt_1p20V_25C` (mos_tt 1.2 V 25 °C),
  `otadia_ss_1p08V_125C` (mos_ss 1.08 V 125 °C), `otadia_ss_1p08V_m40C`
  (mos_ss 1.08 V -40 °C, the slow corner of 2PASCL: D2's diode drop),
  `otadia_ff_1p32V_m40C` (mos_ff 1.32 V -40 °C). Clocks held at their
  evaluation levels (VPHI = VDD, VPHIB 0 V, DC), VSS 0 V. NLDM 7 x 7 on the
  kit's own indices (`TIMING_DELAY_7x7ds1`: slews 0.0186..2.5074 ns, loads
  0.001..0.3 pF), so an Otadia and a kit cell are looked up at the same points
  and a kit-sized net stays inside the table. One ngspice deck per arc and
  slew holds, per load, an instance whose input rises and one whose input
  falls, each from the DC operating point (a falling 2PASCL output creeps on
  toward VPHIB long after its delay, so an edge after a finite hold would
  depend on the hold); the window grows with the load and the corner and is
  checked (the output's far threshold within its first half, else the run
  is repeated with it doubled); the step is capped by extra points of the
  input source only around the edge (over the ramp and, spaced by 30 % of
  the elapsed time, after it), not over the whole window. A delay may be
  negative (a slow ramp, a light load: the output crosses 50 % first).
  `make liberty-converged` compares INV_X1 and NAND2_X1 at five points per
  corner with single-load runs stepped finely everywhere (within 1 %). Delay
  thresholds 50 %, slew thresholds **40 %/80 %** (a falling 2PASCL output slows
  down a diode drop above VPHIB); pin capacitance from the input charge;
  `leakage_power` per state and `internal_power` per arc under the
  split-level clocks (see "Power in the views"); four `pg_pin`s (VPHI primary_power, VPHIB primary_ground,
  VSS backup_ground, VDD backup_power); the energy per cycle under the
  split-level clocks at 1/10/50 MHz (10 fF) as the user attributes
  `otadia_energy_per_cycle_<f>mhz_fj` (declared with `define`). `make views`
  runs the four corners side by side, one process each, from one recipe (a
  corner's supply is process-wide; the CPU is that of running them one after
  the other, only the wall time shrinks).
  Every input->output arc of
  every output: a unate arc is one timing group (side inputs at the first
  vector that sensitizes it); a non-unate arc (XOR) is one timing group per
  sense, each with its side vector as `when`/`sdf_cond` (OpenSTA reads them
  without a warning). A flip-flop: an `ff (IQ, IQN)` group (`clocked_on
  "!CLK"` for DFF_X1's falling edge, `next_state "D"`), the clock pin with
  `clock : true`, `setup_falling`/`hold_falling` constraints on D (scalar)
  and a `falling_edge` clock-to-Q arc (2 x 2, max_capacitance its largest
  load), all in 2PASCL operation (see "The flip-flop").
- **Verilog** (`sim/views.py`): functional models for Icarus (one `assign`
  per output), specify delays from the typical Liberty (the first of
  `--libs`) at its table point nearest 0.1 ns / 0.01 pF,
  one path per input->output pair (a non-unate pair: the larger delay of its
  states). A flip-flop: a register updated at `negedge CLK`, the path
  `(negedge CLK => (Q +: D))` and, per D edge, `$setup` and `$hold` with the
  typical Liberty's constraints, or one `$setuphold` where one of the pair is
  negative (Liberty allows it, `$setup`/`$hold` do not; DFF_X1 has a negative
  value on each D edge, so it gets two `$setuphold`). Icarus parses them and
  says "Timing checks are not supported" (a compile message, not a check).
- **Datasheets** (`views/datasheets/<CELL>.md`, `sim/views.py --libs L1 L2 ...`,
  any number of corners, the typical first): function, pins, size and area
  beside the kit cell, the corners as each Liberty's header names them
  (library, operating conditions, nom_voltage, nom_temperature), delays of
  every arc at every corner (the table's slew nearest 0.1 ns, every load of
  the table, whatever its size), a flip-flop's setup, hold and clock-to-Q at
  every corner, and the energy per cycle of every corner whose Liberty holds
  `otadia_energy_per_cycle_<f>mhz_fj`. They only link their pictures, in
  `build/views/img` (PNG, never committed): the layout (`make views`) and,
  for every combinational cell, energy per cycle against frequency and
  against load beside its toml's kit cell (or `kit_netlist` composite),
  simulated by `make datasheet-plots` (part of `make`, not of `make test`:
  `sim/cell_reports.py plots`, the bench of `reports/cell_energy.md`,
  mos_tt 27 °C, 5 frequencies at 10 fF and 5 loads at 10 MHz; a hollow
  marker is a point whose logic is wrong; its wall time is in
  `build/timing/datasheet-plots`). The text holds no plotted figure, so
  `views_equal` needs no plot run.

| check | what it shows |
|---|---|
| `views_equal` | committed LEF, Liberty, Verilog and datasheets equal a fresh generation |
| `lef_vs_layout` | every LEF pin rect lies on the layout's metal labelled with its name; SIZE equals prBoundary |
| `fault_lef_pin_moved` | a LEF pin moved 1 µm off its shape: `lef_vs_layout` must fail |
| `lef_openroad` | OpenROAD reads the kit tech LEF and ours (no errors) and each of the four Liberty files (no warning, no error) |
| `fault_openroad_liberty_warning` | a Liberty whose `capacitive_load_unit` is neither ff nor pf (OpenROAD warns) read by `lef_openroad`: must fail |
| `liberty_sta` | OpenSTA reads the four Liberty files without a warning and reports every cell's timing arcs (DFF_X1: setup, hold, Reg Clk to Q) |
| `resim_<cell>` | at every corner, one arc re-simulated at 0.0966 ns / 0.0234 pF (inside the 7 x 7 table) lands within 10 % of that corner's Liberty (every cell with inputs; the first arc or the `.toml`'s `resim_arc`; TIE/TAP/FILL have no arcs); a flip-flop: its clock-to-Q under the split-level clocks at 0.5 ns / 0.01 pF |
| `fault_lib_delay_halved` | INV_X1's delays halved in a copy: the re-simulation must fail |
| `logic_tt`, `logic_ss` | ngspice on the extracted netlists (clocks at evaluation levels) gives the Verilog model's output, for every output and every input vector; a flip-flop: one clocked sequence of 21 steps (captures of 0 and 1, D changing while CLK is low and while it is high, CLK's rising edge with D at 0 and at 1), Q compared at every step from the first capture on |

## The block (`flow/`)

`otadia_block` (flow/block.v) uses every logic cell: a 4 x INV_X1 chain,
NAND2_X1s (one with an input tied by TIEHI, one by TIELO), an INV_X1 after a
NAND2, a BUF_X1. `flow/design.tcl` (plain OpenROAD Tcl, no ORFS platform; the
one script for every design, here with `OTADIA_CORE="4 96"`):

- floorplan on `otadia_core`, 4 rows (R0/MX), 96 sites; tracks on the cells'
  grid (x 0.48, y 0.42 µm);
- TAP cells placed by the script in straight columns at the template's pitch
  (72 sites) and at the right edge, FIRM;
- PDN (`flow/common.tcl`, shared with the synthesized block below; row
  template v2): a Metal3/Metal4 core ring carrying all four supplies, VDD and
  VSS the two inner rings; VPHI and VPHIB as pdngen's Metal1 followpins
  extended to their (outer) rings, Metal1–Metal4 via stacks there; VDD and
  VSS as the cells' Metal2 rails on the row edges (VDD on the VPHI edges,
  VSS on the VPHIB edges), drawn as special wires over every such edge
  (pdngen draws no horizontal Metal2 for secondary nets) out to their own
  ring's Metal4 columns, where a Via2, a Metal3 pad and a Via3 (two cuts
  each, sized from the kit's DRC JSON: Vn.a, Vn.b, Vn.c/Vn.c1, Mn.a, Mn.d)
  join them; the Metal2 rails end at the inner rings, so they never reach
  the outer rings' Metal1–Metal4 stacks on the same edges;
- global and detailed placement, fillers (FILL4/2/1), global and detailed
  routing on Metal1–Metal4; `check_power_grid` for each supply; parasitics
  with ORFS's `ihp-sg13g2/rcx_patterns.rules` (read where it lies).

`flow/merge.py` merges the routed DEF with the cells' own GDS through the
kit's layer map, and adds two things the DEF does not carry: DEF pin shapes
drawn on the metal, and a **minimum-area repair** (`flow/min_area.py`) on
Metal2/Metal3 for a routed piece below M2.d/M3.d (lone stacked-via pads):
lengthened along the layer's direction, then across, centred first and then
every split on the 5 nm grid, a candidate taken only when it touches no
other shape of the layer and keeps Mn.b from all of them and Mn.e/Mn.f from
their wide parts; a piece no candidate repairs, or a small non-rectangular
one, stops the merge with its location. (Such pads came from DEFs written
*after* `extract_parasitics`; `flow/design.tcl` now writes the DEF before it,
and the block, the ALU and cmpadd need no patch.) Checks: `min_area_repair`
(three pads, one where the centred patch would break M2.b; kit DRC 0),
`fault_min_area_boxed` (a pad boxed in 0.3 um on every side: refused),
`fault_min_area_unchecked` (centred patches unchecked: the kit DRC reports
M2.b). The kit DRC judges
the result. For LVS a copy without the library cells' own text labels is
used: flat extraction otherwise names each block net after the cell pins on
it too (`A|a`) and the kit's strict port check finds no port `a`; geometry is
identical.

| check | what it shows |
|---|---|
| `block_drc` | kit `run_drc.py --no_density` on the merged GDS: zero |
| `block_lvs` | kit `run_lvs.py`: match against `flow/block_spice.py`'s netlist (Verilog + hand CDLs) |
| `block_power` | `check_power_grid` connected for VPHI, VPHIB, VSS and VDD |
| `block_sta` | OpenSTA on the routed netlist with the typical Liberty and the SPEF: no warning, every path met, every signal net annotated (`flow/sta_verdict.sh`) |
| `block_sim` | Icarus on the routed netlist with `views/otadia.v`: all 8 input vectors right |
| `kit_xor` | Activ, GatPoly, Metal1 of every cell XORed against every kit cell in 4 orientations: none equal |

**The synthesized block** (`flow/flow.mk`, issue 10 item 5): `flow/alu.v`
(an 8-bit add/sub/and/xor ALU with carry, `eq` and `lt`) is mapped by yosys
onto the fresh typical Liberty (`synth`, `abc -liberty`, `hilomap` to
TIEHI/TIELO, `insbuf` BUF_X1, ports bit-blasted). `flow/design.tcl` with `OTADIA_UTIL` sizes the
core from the netlist for a target utilization (`ALU_UTIL`, 0.88): rows for a
near-square core, then the widest row (in sites) whose utilization with its
TAP columns still reaches the target; then the same floorplan, TAPs and PDN
as the block, global placement, detailed placement, `check_placement`,
fillers, routing and `check_power_grid`. **Utilization = the area of every
instance (logic cells and TAPs, master width x height from the db) / the
core box's area**, printed by the script (OpenROAD's `report_design_area` is
printed beside it).

| check | what it shows |
|---|---|
| `synth_util` | `flow/util_verdict.sh` on the log: utilization >= 0.85, `detailed_placement` and `check_placement` finished, no `[ERROR]` |
| `synth_drc`, `synth_lvs`, `synth_power` | the routed ALU: kit DRC zero, kit LVS against `flow/block_spice.py` on the yosys netlist, `check_power_grid` for the four supplies |

**Planted faults** (each prints `caught` or `MISSED`; MISSED fails CI):

| fault | caught by |
|---|---|
| `fault_drc_narrow` | a Metal1 column narrowed (primitive sweep): kit DRC |
| `fault_m1_space` | a Metal1 spacing cut to 0.12 µm in INV_X1: kit DRC reports M1.b |
| `fault_lvs_nocont` | a gate contact removed (primitive sweep): kit LVS |
| `fault_inv_diode_lvs` | INV_X1's D1 gate contact removed: kit LVS |
| `fault_chain_vphib_open` | an inner path cut (D2 no longer on VPHIB): the chain's logic |
| `fault_nand2_swap_lvs`, `fault_nand2_swap_resim` | NAND2_X1's A and B swapped against its CDL: kit LVS (its strict port check; the device comparison alone maps A to B) and the re-simulated A arc (21 % off its Liberty value) |
| `fault_lef_pin_moved` | a LEF pin moved off its shape: `lef_vs_layout` |
| `fault_lib_delay_halved` | INV_X1's Liberty delays halved: re-simulation |
| `fault_drive_x1_last` | the drive chain with an INV_X1 in place of the INV_X4 at 0.1 pF: its logic must be wrong |
| `fault_truth_function` | NAND2_X1 declared as an AND2 (a copy of its `.toml`): the truth-table bench |
| `fault_xor_swap_lvs` | XOR2_8T_X1 with A and B swapped (A is the input its inverter takes): kit LVS (`checks/xor_faults.mk`) |
| `fault_xor_inner_cut` | XOR2_8T_X1's D2 cut from VPHIB (its inverter's node X floats), extracted: its truth table |
| `fault_kit_copy` | a kit cell copied in at test time (R0 and R180): `kit_xor` |
| `fault_block_lvs` | the block's reference with one connection moved: block LVS |
| `fault_block_sim` | the routed netlist with one connection moved: the Icarus test |
| `fault_verilog_function` | INV_X1's Verilog model turned into a buffer: the Verilog-vs-ngspice check |
| `fault_block_spef` | the block's SPEF without one net's parasitics: the STA verdict (`flow/sta_verdict.sh`) |
| `fault_views_edited` | a committed Liberty value edited: `views_equal` |
| `fault_liberty_warning` | a Liberty function naming a missing pin: `liberty_sta` (OpenSTA warns) |
| `fault_block_power` | the routed block without its VSS Metal2 rails (`flow/power_fault.tcl`; the cells' VSS pins are then cut off the ring): `check_power_grid -net VSS` |
| `fault_synth_overfull` | the ALU on a core sized for 0.95: detailed placement fails (DPL-0036), `flow/util_verdict.sh` |
| `fault_synth_util_low` | the ALU on a core sized for 0.80: it places, below 0.85: `flow/util_verdict.sh` |
| `fault_synth_lvs` | the ALU's reference with one connection moved: its LVS |
| `fault_dff_swap_lvs`, `fault_dff_swap_shift` | DFF_X1 with its D and CLK labels and pin shapes swapped (`checks/damage_cell.py damage=swap_inputs swap=D,CLK`): kit LVS, and the shift register of the damaged cell extracted (every stage wrong) |
| `fault_lib_dff_clkq_halved` | DFF_X1's clock-to-Q halved in a copy of the typical Liberty: `resim_DFF_X1` |
| `fault_header_gate_lvs`, `fault_header_gate_switch` | HEADER_X1 with every gate contact removed (its gate cut from `SLEEP`, `checks/damage_cell.py damage=gate_conts`): kit LVS, and the switch test (the floating gate sits at 0 V through the bench's 1e15 ohm `rshunt`: the domain's logic goes wrong) |

The D1 contact fault is caught by LVS but not by the chain: D1 only returns
charge in the hold phase, so the logic at the evaluation peaks stays right.

`make test` ends with a timing summary per stage.

## Power switches (issue 12)

`HEADER_X1/X2/X4` and `FOOTER_X1/X2/X4` switch a gated domain's virtual
power clock (`VVPHI`, `VVPHIB`) to the true one. The reasoning is in their
`.sym`; in short:

- **What turns them on.** The header is a pMOS from the true VPHI
  (0.6–1.2 V) to VVPHI: `SLEEP` at the VSS level (0 V) gives Vgs = −0.6 to
  −1.2 V, on in every phase, strongest at the evaluation peak; `SLEEP` at the
  VDD level (1.2 V) gives Vgs = 0 to +0.6 V, off. The footer is an nMOS from
  the true VPHIB (0–0.6 V) to VVPHIB: `SLEEPB` at VDD on, at VSS off. The
  controller drives `SLEEP` to the headers and `SLEEPB` = !`SLEEP` to the
  footers, from the always-on levels. Liberty: `switch_cell_type :
  coarse_grain`, the virtual rail a `pg_pin` (`internal_power` /
  `internal_ground`, `pg_function` the true clock, `switch_function`
  `"SLEEP"` / `"!SLEEPB"`, the condition that turns it off), the control a
  `switch_pin` related to VDD/VSS.
- **How the rails reach them.** The cell's own Metal1 rails are the *true*
  clocks, and its NWell (tied by the row's TAPs) is on the true VPHI: a
  header sits in an always-on row, never in a gated one (a gated row's NWell
  follows VVPHI, which floats down in sleep, and a p+ source on the true VPHI
  inside it would forward-bias). The virtual rail leaves through a pin on the
  cell's tracks; in a block it is routed as a power net to the gated rows,
  whose VPHI (or VPHIB) followpins and TAP-tied NWell are the net VVPHI (or
  VVPHIB). The pins are declared `inout` in the `.sym`: the engine labels and
  keeps accessible only input/output/inout pins off the four rails (a
  `power`/`ground` pin other than VPHI/VPHIB/VSS/VDD gets no label), so the
  LEF carries them as `USE SIGNAL` (the lead's engine could add `USE POWER`).
- **The switch test** (`sim/switch_test.py`, extracted cells; definitions in
  the file and at the top of `reports/switches.md`): on-resistance from the
  DC I–V (0–50 mV across the switch) at the evaluation-peak level and its
  mean over a clock period; droop of the virtual rail feeding 64 extracted
  INV_X1 (10 fF each, 50 MHz; about the gate count of the step-4 4 x 4
  multiplier), at the evaluation peaks and at any time; the domain's logic
  (the library's criterion); the switch off (the virtual rail's swing under
  100 mV with the control at its off level); leakage with 1.2 V across the
  off switch; wake-up time (control edge at an evaluation start until the
  droop is within 20 mV of its periodic steady state).

| check | what it shows |
|---|---|
| `switch_tt27`, `switch_ss125`, `switch_ss27` | the six switches at mos_tt 27 C, mos_ss 125 C, mos_ss 27 C: off when asked, a wake-up, the 64-inverter domain right at every checked evaluation peak; the table printed |

`make reports` writes `reports/switches.md` (the three tables).

The rest of issue 12 (RDFF_X1: blocked by the row's one NWell on VPHI) and
the engine requests it raised are in `docs/pending/README.md`.

## The flip-flop (issue 12)

`DFF_X1` (`cells/dff_x1/`; the circuit and its reasoning in the `.sym`) is a
master-slave flip-flop for 2PASCL operation. `CLK` runs on the always-on
levels (0 / 1.2 V) with the period Tc of the power clocks, high in every
evaluation phase: it rises at (k − 1/4)·Tc (VPHI at its minimum) and falls
at (k + 1/4)·Tc, the evaluation peak. The master is transparent while `CLK`
is high and closes at its **falling edge**, where a 2PASCL `D` is at its full
level; the slave then passes the bit and `Q` shows it from the next
evaluation peak on: `Q` at peak k + 1 = `D` at peak k, one bit per power-clock
period. Its declaration (`dff_x1.toml`, read by `sim/cells.py`):

    ff = { clock = "CLK", edge = "falling", next_state = "D", q = "Q" }

From it the Liberty's `ff (IQ, IQN) { clocked_on : "!CLK"; next_state :
"D"; }`, the Verilog model, the benches and the checks follow; nothing in
the Makefile or `sim/` names the cell.

**Timing in 2PASCL operation** (`sim/ff_char.py`, every Liberty corner at its
supply). ngspice on the extracted cell under the split-level power clocks at
50 MHz (10 MHz at mos_ss 1.08 V -40 °C, where DFF_X1 does not capture at 50 or
25 MHz: `FF_FREQ_BY_CORNER` in sim/characterize.py; the Liberty comment
names the frequency) (not at DC), `CLK` as above; `D` an ideal 0 / VDD ramp;
the bench first stores the other value (checked), then `D` goes to the new
value. The criterion: **`Q` right (high ≥ 5/6 VDD, low ≤ 5/12 VDD: 1.0 V and
0.5 V at 1.2 V) at the evaluation peak after the capturing `CLK` edge**.

- setup: the latest `D` edge (50 %) before the capturing `CLK` edge (50 %)
  for which `Q` is right; hold: the earliest `D` change after it for which
  `Q` stays right (negative: `D` may change before the edge). Bisection to
  5 ps between a bracket end that must fail and one that must pass (both
  checked), `D` and `CLK` transitions 0.1 ns, 0.01 pF on `Q`. Scalar: each
  value is a bisection of about 12 transient runs.
- clock-to-Q: `CLK` edge (50 %) to `Q`'s first 50 % crossing after it
  (transitions 40–80 %, as every table), `Q` right at the next peak;
  2 x 2 (`CLK` transition 0.1 and 0.5 ns x load 0.002 and 0.01 pF), not
  7 x 7 as the combinational tables: each point is a clocked run of three
  2PASCL periods (not a DC edge), and `Q`'s `max_capacitance` is the
  table's largest load (0.01 pF), so no lookup extrapolates.
- `make views` prints per corner
  `characterize tt: DFF_X1: flip-flop, setup rise/fall ... hold ... clock-to-Q ...`;
  the tables are in `views/datasheets/DFF_X1.md`.
- Energy per cycle: `D` toggling at every clock through two INV_X1, the flop
  on its own supplies. Its clock inverters (VPHI to VSS) switch with the CMOS
  `CLK` and `Q` switches right after the clock edge: that part is not
  adiabatic (the datasheet's figures hardly fall with the frequency).

| check | what it shows |
|---|---|
| `dff_tt27`, `dff_ss125`, `dff_ss27` | `sim/dff_test.py` on `build/pex`: a 4-stage shift register of the extracted flip-flop (each one declared with `ff`), a pseudo-random `D` stream (fixed seed) at 50 MHz in 2PASCL operation, every stage right at every evaluation peak after the register has filled (82 stage levels), mos_tt 27 C, mos_ss 125 C, mos_ss 27 C |
| `lvs_dff_x1`, `cells_drc_contexts`, `cells_drc_array`, `resim_DFF_X1`, `logic_tt`, `logic_ss` | as for every cell (above) |
| `fault_dff_swap_lvs`, `fault_dff_swap_shift`, `fault_lib_dff_clkq_halved` | planted (above) |

## Any design (`make design`, `flow/design.sh`)

One target takes a design of one's own from Verilog to a checked GDS:

    make design DESIGN=my.v TOP=my_top SYNTH=1 UTIL=0.8 TB=my_tb.v

- `DESIGN`, `TOP`: the Verilog and its top module. `SYNTH=1` maps behavioural
  RTL with yosys onto the fresh typical Liberty (`synth -flatten`,
  `dfflibmap`, `abc -liberty` with TAP, FILL, TIE and the HEADER/FOOTER switches excluded,
  `hilomap` to TIEHI/TIELO, `insbuf` BUF_X1; bus ports stay buses); without
  it the Verilog must already be structural on our cells.
- `UTIL=0.8` sizes the core for that utilization (rows for a near-square
  core, then the widest row whose utilization, TAP columns included, still
  reaches it), or `CORE="ROWS SITES"` gives the core; `DENSITY` overrides
  the global-placement density (utilization + 0.02 by default).
- `TB=`: an Icarus testbench run on the routed netlist with `views/otadia.v`
  (`flow/icarus_tb.sh`); it fails the run by `$fatal`.
- `LIBRARY=kit` takes the same design through the same flow on the kit's
  `sg13g2_stdcell` (CoreSite rows, VDD/VSS Metal1 followpins to the same
  Metal3/Metal4 ring, kit fill cells, no TAP cells), for CMOS comparisons.
- `OUT=` (default `build/design/TOP`).
- `flow/design.tcl` and `flow/common.tcl` copied elsewhere read the row
  template from `OTADIA_TEMPLATE` (default: `template/row.tmpl` beside them).

`flow/design.sh` runs, stopping at the first failure with its reason:
synthesis; OpenROAD (`flow/design.tcl`: floorplan, TAP columns and PDN from
`flow/common.tcl`, placement, fillers, routing, `check_power_grid` for every
supply, the DEF and routed netlist, then the SPEF with ORFS's
`rcx_patterns.rules` — the DEF is written *before* `extract_parasitics`,
which re-encodes the routed wires in the db: a DEF written after it gave the
ALU 8 M3.b violations at the merge's minimum-area patches); the merge with the
cells' GDS (`flow/merge.py`, `-rd gds=` for one library GDS); the LVS
reference from the routed netlist and the CDLs (`flow/block_spice.py` reads
the netlist with `flow/netlist.py`: bus ports and bits, escaped names,
assigns; physical-only instances left out); kit DRC; kit LVS; OpenSTA with
the SPEF (`flow/sta_verdict.sh`); the testbench. `make test` takes
`tests/cases/design/cmpadd.v` (behavioural: 8-bit sum, max, equality, parity;
160 cells with AND2/NOR2 in the Liberty) through it at 0.8 (`design_cmpadd`: DRC 0, LVS, power grid, STA,
all 65536 operand pairs in Icarus); `fault_design_cmpadd` moves one
connection in its routed netlist and the Icarus test must fail.

## The multiplier: the acceptance block (`flow/mult4.v`, `flow/mult.mk`)

`otadia_mult4` is the 4 x 4 array multiplier written by hand from our cells
(not synthesized): 16 `AND2_X1` for the partial products a[j]&b[i], a
carry-save array of 3 `HA_X1` (row 1) and 6 `FA_X1` (rows 2, 3), a final
ripple row of 1 `HA_X1` and 2 `FA_X1`, and 8 `DFF_X1` registering p0..p7 on
`clk` (outputs `q[7:0]`). **Why 8 full adders and 4 half adders, not the
paper's 6 + 4:** the array reduces 16 partial-product bits to 8 product
bits; a full adder takes three bits of one weight and gives two (it removes
one bit), a half adder takes two and gives two (it removes none), so exactly
16 − 8 = 8 full adders are needed; 6 + 4 would leave 10 bits for 8 outputs.
The longest carry path runs AND → h1 → f2 → f3 → r4 → r5 → r6 → q[7].

The whole domain sits behind one `HEADER_X4` (`sleep` = 0 on) and one
`FOOTER_X4` (`sleepb` = 1 on), both controls pins of the block.
`flow/mult4_tb.v` checks all 256 products read from the flip-flops (a full
`clk` pulse per vector, whichever edge the flip-flop captures on), `$fatal`
on a mismatch.

**The gated domain in the flow** (`flow/design.sh GATED=1`, `flow/design.tcl`
`OTADIA_GATED=1`, procedures in `flow/common.tcl`): the switches are the
instances whose master has a `VVPHI`/`VVPHIB` power pin (the engine labels a
power/ground pin off the four rails like a signal pin and the LEF says
`USE POWER`/`USE GROUND`). The core is the gated rows (sized from the other
cells), an empty row, and an always-on row on top holding the switches and
its TAPs on the true VPHI/VPHIB (the empty row keeps the true rails and
NWell from abutting the virtual ones). The gated rows are the voltage domain
`GATED` (`create_voltage_domain`; every gated instance in its group, checked
after placement); pdngen draws the core grid and a second grid for the
region whose followpins are `VVPHI`/`VVPHIB`. Every instance placed in the
gated rows, TAPs (their n-tap ties the NWell to VVPHI) and fillers included,
has its VPHI/VPHIB pin on VVPHI/VVPHIB (`otadia_connect_gated`, by row:
`add_global_connection -region GATED` connected nothing in OpenROAD 26Q2).
The virtual followpins join a Metal4 strap on each side of the core (VVPHIB
left, VVPHI right) through Via1/Metal2/Via2/Metal3/Via3 pads; on that side
the edge's Metal2 VDD (VSS) rail stops at the core edge and reaches its ring
on the other side. At the top each strap meets a Metal3 wire that drops onto
the switch's virtual-rail pin (Via2 on the header's Metal2 bars, Via1 and a
Metal2 pad on the footer's Metal1 columns). `check_power_grid` runs for
VPHI, VPHIB, VVPHI, VVPHIB, VSS and VDD (the virtual rails with
`-dont_require_terminals`: they have no block pin, their source is the
switch's pin, which the check requires on the net's one grid).
`flow/block_spice.py --gated VPHI=VVPHI,VPHIB=VVPHIB` builds the LVS
reference with the gated cells' VPHI/VPHIB on the virtual nets.

| check | what it shows |
|---|---|
| `mult_drc` | kit DRC on the merged GDS: zero |
| `mult_lvs` | kit LVS against `flow/block_spice.py --gated` on the routed netlist and the hand CDLs |
| `mult_power` | `check_power_grid` connected for the six supplies, true and virtual |
| `mult_sta` | OpenSTA with the SPEF, `flow/sta_verdict.sh` |
| `mult_sim` | Icarus, `flow/mult4_tb.v` on the routed netlist: all 256 products |
| `fault_mult_lvs`, `fault_mult_sim` | u_r5's A moved from s3_2 to s3_1: LVS, Icarus |
| `fault_mult_power` | VVPHI's Metal3 (strap to the header's pin) removed: `check_power_grid -net VVPHI` (PSM-0039 names `u_header/VVPHI`) |

**The multiplier after extraction, at transistor level** (issue 13 item 3;
`sim/block_tran.py` with the options below, `flow/mult.mk`). The routed
multiplier's deck is built as the block's (above: extracted cells, the
SPEF's RC of every signal net), plus:
- **the gated domain** (`--gated VPHI=VVPHI,VPHIB=VVPHIB`, the rule of
  `flow/block_spice.py --gated`): every cell but the switches has its VPHI
  and VPHIB on the nodes `vvphi`/`vvphib`, which only the extracted
  HEADER_X4 and FOOTER_X4 devices join to the true clocks; `sleep` = 0 and
  `sleepb` = 1 are held (`--hold`). The virtual rails' own wiring (the PDN,
  not in the SPEF) is not in the deck: only the cells' extracted rails;
- **sequential capture** (`--clock clk:falling`): `clk` is `sim/dff_test.py`'s
  flip-flop clock (0/1.2 V, the falling edge at every evaluation peak, DFF_X1
  captures on it); the product is read at the ports `q` one clock after the
  capture at the last evaluation peak of its vector (Q shows the captured bit
  from the next peak on); the Icarus testbench that gives the expected
  products pulses `clk` once per vector;
- **a multicycle capture** (`--cycles K`): each vector is held for K clocks
  before that capture. The array's carry path (AND, then up to seven adders,
  each two stages) is far deeper than what one evaluation phase ripples
  through at 50 MHz (`reports/logic_depth.md`); a 2PASCL low stays low through
  the hold phase, so a held vector settles over several clocks. The smallest
  K that is right at mos_tt 27 °C and mos_ss 27 °C is searched by `make
  mult-report` and printed at the end of `reports/mult_energy.md` (the runs
  with smaller K are rows there, with their wrong bits); `MULT_K` in
  `flow/mult.mk` is set to it;
- `--rshunt 1e12` (ngspice `rshunt`, 1 TΩ from every node to ground): without
  it the operating point of the eight flip-flops' latch loops ends in NaN
  ("timestep too small" at the initial time point); the current it adds is
  picoamperes;
- `--vectors FILE`: one vector a line (`a=15 b=15`): `tests/cases/mult/carry16.vec`
  (16 vectors: 0·0 → 15·15, the longest carry path, and back, and the final
  row's ripples) finds K; CI runs the stated subset `tests/cases/mult/ci7.vec`
  (7 of them: 0·0 → 15·15 → 0·0 and the two transitions that settle last in
  carry16, each with the vector before it); `make signoff` runs carry16 and
  all 256 products.

**K = 4 at 50 MHz** (`MULT_K` in `flow/mult.mk`), measured so far only with
the pending FA_X1 (the routed 62-site mirror adder of docs/pending/fa_x1,
copied into cells/ of a local build, never committed): with 2 clocks per
vector two products of carry16 are wrong at mos_tt 27 °C, with 3 two are
wrong at mos_ss 27 °C, with 4 all are right at both; no lower frequency is
needed. When FA_X1 lands, `make mult-report` re-runs the search and writes
`reports/mult_energy.md` (every run a row with its wrong bits; its last
lines print the K found), and `MULT_K` follows it.

The CMOS comparison is `flow/mult4_kit.v`: the same array, instance for
instance, from the kit's `sg13g2_and2_1`, half adder = `sg13g2_xor2_1` +
`sg13g2_and2_1`, full adder = two `sg13g2_xor2_1` + `sg13g2_and2_1` +
`sg13g2_a21o_1` (the kit has no adders; this is the synthesis yosys/abc gives
for `{CO, S} = A + B + CI`, see docs/pending/fa_x1/fa_x1.toml, written by hand
here), `sg13g2_dfrbp_1` (RESET_B on a `sg13g2_tiehi`, Q_N left open: the
LVS reference gives an open pin a net of its own, `flow/sta.tcl` lists it so
that `flow/sta_verdict.sh` does not count it as a net without parasitics).
It goes through `flow/design.sh LIBRARY=kit` (kit DRC 0, LVS, power grid,
STA with `clk` as the clock, `flow/mult4_kit_tb.v` in Icarus: all 256
products) and the same bench at 1.2 V DC with `clk`'s rising edge at the
same instants and the same K.

| check | what it shows |
|---|---|
| `mult_tran_tt27`, `mult_tran_ss27` | the routed 2PASCL multiplier, `ci7.vec`, `MULT_K` clocks per vector, 50 MHz, mos_tt 27 °C / mos_ss 27 °C: every product right at q |
| `cmos_mult_flow` | `flow/mult4_kit.v` through `flow/design.sh LIBRARY=kit` (0.5 utilization): DRC 0, LVS, power grid, STA, Icarus 256 products |
| `cmos_mult_tran_tt27` | the CMOS multiplier, the same bench at 1.2 V DC, `ci7.vec` at one clock per vector (CMOS needs no multicycle; at `MULT_K` in the report and `make signoff`): right |
| `fault_mult_header_cut` | planted: u_header's SLEEP moved from `sleep` onto `sleepb` (1.2 V, the header's off level) in the SPEF-annotated deck (`--move`), `tests/cases/mult/cut2.vec`, one clock per vector: the products must come out wrong (HEADER_X4's Verilog model has no function and `check_power_grid` sees wiring, not the switch's gate, so the transistor-level test is the one that catches it) |

`make signoff` runs the full sets CI leaves out: carry16 and all 256 products
at mos_tt 27 °C and mos_ss 27 °C (`mult_tran_16_tt27`, `mult_tran_16_ss27`,
`mult_tran_all_tt27`, `mult_tran_all_ss27`) and the CMOS block
(`cmos_mult_tran_16_tt27`, `cmos_mult_tran_all_tt27`); a clock of the whole
multiplier is seconds of ngspice on one core, so all 256 at K = 4 are hours.
`make mult-report` writes
`reports/mult_energy.md` (`sim/mult_report.sh`): the K search at both corners
(and, if no K up to 8 works at 50 MHz, the same at 25 and 10 MHz), then the
CMOS multiplier at the K found and at K = 1 (CMOS needs no multicycle), the energy per product of each (all supplies,
the block's convention; the clock input's energy beside it) and the saving
against the second document's claim of about 55 % less power than CMOS.

FA_X1 is not a library cell yet (docs/pending/README.md: its schematic is
right at all three corners, its layout does not route on the 11 tracks):
until it has a folder in `cells/`, these checks stay out of `CHECKS` (`make
mult_status`) and join it by themselves when it lands (`make mult` builds the
layout).

## The block after extraction, at transistor level (`sim/block_tran.py`)

`sim/block_tran.py run` builds an ngspice deck of a routed block from its
routed Verilog (`flow/netlist.py`), the Magic-extracted subcircuit of every
cell it uses (`build/pex`, or extracted on the spot by `sim/pex.py` from the
cells' GDS or the kit GDS; TAP/FILL have no devices and are left out) and the
**full distributed RC network of every signal net from the SPEF** (every
`*RES` a resistor, every ground `*CAP` a capacitor, every coupling `*CAP`
once between the two nets' nodes, each cell pin on its own SPEF node; not
lumped, not π). The supplies are ideal sources at the block's pins: the
2PASCL clocks of `sim/twopascl.py` (VPHI, VPHIB, VSS 0, VDD 1.2 V) or, for
CMOS, VDD 1.2 V DC. The input pins are ideal 0/1.2 V sources switching
(100 ps) at (k + 3/4)·Tc, one vector per clock period Tc = 1/(2f); each
output carries 10 fF; four settling clocks come first (holding the last
vector, so the first read follows a change). Every output of every vector is
read at the evaluation peak (S + j + 1/4)·Tc against the value **Icarus
computes from the same routed netlist with the cells' Verilog models**, by
the logic criterion (1 ≥ 1.0 V, 0 ≤ 0.5 V). Energy per vector period = the
energy all supplies deliver over the N vector periods (integrated inside
ngspice) / N; the inputs' energy is listed apart.

| check | what it shows |
|---|---|
| `block_tran_tt27` | otadia_block, all 8 vectors, mos_tt 27 °C, 50 MHz: right |
| `block_tran_ss27` | the same at mos_ss 27 °C, **40 MHz**: right (at 50 MHz `y_chain` reads 0.511 V for a 0 on the first falling vector: wrong, shown in `reports/block_energy.md`) |
| `cmos_block_flow` | `flow/block_kit.v` (otadia_block from `sg13g2_inv_1`, `sg13g2_nand2_1`, `sg13g2_buf_1`, `sg13g2_tiehi`, `sg13g2_tielo`) through `flow/design.sh` with `LIBRARY=kit` at 0.3: kit DRC 0, LVS, power grid, STA |
| `cmos_block_tran_tt27` | the CMOS block, the same bench at 1.2 V DC: right |
| `fault_block_tran`, `fault_cmos_block_tran` | u_inv5's input moved from y_nand onto the port a in the SPEF-annotated deck (`--move`): wrong logic |
| `fault_cmos_block_lvs` | the CMOS block's reference with the same connection moved: kit LVS |

`make block-report` writes `reports/block_energy.md`: both blocks at mos_tt
27 °C and 50 MHz and at mos_ss 27 °C and 40 MHz, the 2PASCL block also at
mos_ss 27 °C and 50 MHz (wrong, reported as such), each with its logic
verdict, energy per supply and per vector, and the routed wire capacitance;
a saving is printed only where both verdicts are right.

## Power in the views (`sim/power_char.py`, `sim/block_power.py`)

The Liberty carries the 2PASCL energy as `leakage_power` and `internal_power`
groups that OpenSTA's `report_power` reads, all characterized under the
split-level power clocks (never at DC) by `sim/power_char.py`, called from
`sim/characterize.py`:

- **Two parts.** A 2PASCL cell spends energy every clock even when its logic
  holds (its output and internal nodes follow the power clock): E_hold(state),
  the energy per power-clock period with the inputs held, per input state. It
  does not depend on activity, so it is a power at the library's **rated
  transition frequency, 50 MHz** (Tc = 10 ns; stated in the Liberty header):
  `leakage_power` (nW) per state (`when`) = E_hold / Tc, and
  `cell_leakage_power` their mean. Run the library at another frequency and
  this part scales with it; Liberty has no place for that, so the views are
  for 50 MHz. The other part is per transition: `internal_power` per arc
  (`related_pin`, `when` for a non-unate arc, `related_pg_pin : VPHI`), a
  `rise_power`/`fall_power` table of the energy per output transition over the
  total output net capacitance (1-D `power_lut_template power_load_4`, 1 to 20
  fF, the outputs' `max_capacitance`): the energy of the clock in which the output changes, less E_hold of
  the state it changes to (that clock's share is already in `leakage_power`),
  less ½·C·VDD² (VDD = `tp.VDD`, the VPHI `voltage_map`).
- **No double counting.** `report_power` adds switching power ½·C·V² per
  toggle of every driven net (C = pin and wire capacitance, V = the voltage
  of the output's related power pin, VPHI 1.2 V). 2PASCL recovers much of
  that energy, so the tables carry the measured energy net of it: internal +
  switching + leakage adds up to the measured clock at every table load, and
  the tables go negative at large loads (a falling output returns charge to
  the clocks). Only the sum is an energy; report_power's split between
  internal and switching is a bookkeeping one.
- **Units.** `leakage_power_unit : "1nW"`; the internal energy unit is
  derived, voltage_unit² × capacitive_load_unit = 1 V² × 1 pF = **1 pJ**
  (OpenSTA's Liberty reader: energy scale = volt² × cap), so a table value
  of 0.001 is 1 fJ.
- **Slew and depth.** 1-D over load. The energy of a transition depends on
  when its input arrives on the evaluation ramp (below); an
  input_net_transition index would not carry that (the DC-clock timing view
  does not grow a slew with logic depth), so the tables are at one
  condition, the input through two INV_X1.
- **Bench.** Every supply of the cell (VPHI, VPHIB, VSS, VDD) is integrated
  (-v·i inside ngspice, `twopascl.energy_meters`). All instances of a cell
  (one per held state, one per arc and table load) sit in **one deck**, each
  on its own four supply sources (`twopascl.dut_sources` with a suffix) and
  its own input drivers: one model load per cell and corner. Each input goes
  through two extracted INV_X1 on the shared clocks (not counted), as in a
  block: an ideal 1.2 V held on an input keeps its pMOS off while VPHI is
  below 1.2 V, which no 2PASCL driver does (a held 2PASCL high follows VPHI).
  A power switch's control and a flip-flop's clock (always-on 0/1.2 V
  levels) come straight from their source. E_hold is taken with 3 fF on
  each output; a held high output's energy grows faster than linearly with
  its load, which Liberty cannot carry per load (a held 10 fF port is
  under-counted).
- **Not yet:** DFF_X1 has `leakage_power` (inputs and clock held) but no
  `internal_power` for its clock and data (a flop in a block is then
  under-reported); the multiplier comparison (issue 13) waits for FA_X1.

**The comparison** (`make power-report`, `reports/block_power.md`): Icarus runs
`flow/block_power_tb.v` on the routed block (the vector sequence of
`sim/block_tran.py`: all 8 vectors, one per 10 ns power-clock period, cyclic,
100 times) and dumps a VCD; OpenSTA (`flow/power.tcl`: the Liberty, the
routed netlist, its SPEF, 10 fF on each output, `read_vcd`, `report_power`)
gives the power, × 10 ns the energy per vector; `sim/block_tran.py` runs the
same block at the Liberty's corner (mos_tt 25 °C, 50 MHz) for the
transistor-level energy per vector (all four supplies; the input drivers'
energy is in neither figure: report_power has no driver for a primary
input), with its inputs through two INV_X1 and, beside it, with ideal input
sources. The report prints them, the internal/switching/leakage breakdown,
each instance against its own transistor-level energy, the depth sweep and
the double-counting variant.

**Why the first attempt was 41.8 % high** (16.5 against 11.7 fJ per vector;
this Liberty gives the same against the same bench, see the report): not
double counting (the report prints what counting the load twice gives:
about twice the transistor level), and not the drivers' own energy (never in
a cell's figure here). The cause is that **the energy of a 2PASCL transition depends on how
late its input arrives on the evaluation ramp**: a stage whose input is
already settled when VPHI starts to rise switches its output adiabatically;
a stage whose input comes through N stages in the same evaluation phase
switches it later, with more voltage across its devices. The report prints
INV_X1 at 12 fF with its input through N = 0, 2, 4, 6 INV_X1: the energy
per toggle pair grows about fivefold from N = 0 to N = 6. The Liberty is
characterized at N = 2 (the inputs through two INV_X1); the block bench of
`reports/block_energy.md` drives its input pins with ideal sources, so its
five cells on input pins sit at N = 0 and cost far less than the tables
say. The honest comparison drives the block as a design drives it:
`sim/block_tran.py --input-stages INV_X1,INV_X1` (each input pin through two
extracted INV_X1 on supplies of their own, their energy with the inputs')
and `--per-instance` (each cell on its own supply sources, so the report
compares cell by cell). Against that, OpenSTA is low for every cell, by
about half at the deep end of the chain (u_inv4, N = 5) and after u_nand1
(u_inv5, N = 3), and by some 15 % for the cells on the net c (N = 2, but
their driver carries two sinks and the wire, so the edge comes later than in
the characterization):
**`block_power_view` fails** (about -26 %, printed in
`reports/block_power.md`), and the ideal-input bench is missed from the other
side (about +37 %). A table over output load (or over input transition,
which our DC-clock timing does not grow with depth) cannot carry the arrival
on the ramp; what could: characterizing per depth and choosing the table by
the cell's depth (a Liberty has no such index; a per-instance derate from
the depth, like the clocked-timing SDCs, would be the way). Not done; the
check stays failing rather than tuned.

| check | what it shows |
|---|---|
| `block_power_view` (by name only) | `sim/block_power.py check`: sim/block_tran.py re-run at mos_tt 25 °C, 50 MHz, inputs through two INV_X1 (about 10 s of ngspice) and OpenSTA `report_power` with `views/otadia_tt_1p20V_25C.lib` on the routed block and the Icarus VCD: within 20 % (**fails today**, see above) |
| `fault_block_power_view` (by name only) | the committed Liberty with every `internal_power` value doubled (`checks/damage_liberty.py --internal-power-x2`): the same comparison, against the transistor figure of the committed `reports/block_power.md` (no ngspice), must fail |

## Timing for clocked operation (`sim/clocked_timing.py`, `views/clocked/`)

The Liberty tables are taken at DC, clocks held at their evaluation peak
(VPHI = VDD, VPHIB = 0). In clocked operation at transition frequency f the
power clock runs at 2f (Tc = 1/(2f)); a signal must cross the whole
combinational path inside one evaluation phase (VPHI rising), Tc/2 = 1/(4f),
and is read at its peak. The DC delays say far too little: at tt, four
INV_X1 (10 fF on the last) have a DC path of 0.39 ns, yet the chain fails
when the window falls to about 1.4 ns. The **clocked view** per corner is a
second Liberty, `views/clocked/otadia_<corner>_clocked.lib`, read *instead
of* the DC one, plus a small SDC, `views/clocked/otadia_<corner>_clocked.sdc`:

- the Liberty is the corner's DC Liberty with every delay table d (per cell,
  per output edge: `cell_rise`, `cell_fall`) replaced by **a + k d**;
  transitions, capacitances and power stay DC (the fit uses DC slews). a is
  the fixed wait of a stage on the ramping supply (a cell switches at a
  mid-ramp supply; a falling output cannot go below VPHIB plus the D2 drop
  until VPHIB has come down, hence rise and fall apart), k d the
  load-dependent part. The tables are bilinear in slew and load, so OpenSTA's
  interpolation gives exactly a + k d of the DC interpolation;
- the SDC sets the evaluation window 1/(4f) as the clock period
  (`otadia_transition_mhz`, set before sourcing; default 50) and the offset
  per input edge (`set_input_delay -rise/-fall`): what is left of the window
  that no stage accounts for (the ideal 100 ps input edge of the bench; the
  last stage must climb to the criterion level by the peak).

Window needed = offset(input edge) + sum over stages (a + k d); fmax =
1/(4 (P - S)) from OpenSTA's worst slack S at period P. **Why a second
Liberty and not derates**: a derate is multiplicative and cannot express a
per-stage constant, yet that constant dominates (at tt a lightly loaded INV
costs several times its DC delay, the 10 fF-loaded last stage little more
than its DC delay), and the INV chains' windows alternate with depth (rise
and fall differ); the earlier view (one late derate per cell and one offset)
missed depth 1 and the short chains worst. Transforming the tables keeps one
characterization per corner, is fitted against the transistor-level clocked
simulation itself, and any OpenSTA/OpenROAD flow reads it unchanged (the
transformed tables are not a characterization under ramping supplies, whose
50 % thresholds do not exist at mid-ramp and whose value would depend on f).

Derivation (`make clocked-report`, about 20 min on 2 cores):
`sim/clocked_timing.py sweep` finds, for each chain at each corner, the
highest f at which the extracted chain on the split-level clocks
(sim/twopascl.py inv_chain_deck, 10 fF on the last node, other inputs tied
by their own TIEHI/TIELO) has every stage right at every evaluation peak, by
bisection to 2 %, and OpenSTA's DC path of the same chain as Verilog
(`sim/clocked_sta.tcl`, ties as constants, 0.04 ns input slew, 10 fF), stage
by stage with each output edge. Training: INV_X1 depth 1..8, uniform
NAND2/NOR2 chains of 2, 3, 4 and AND2/BUF chains of 2, 4 (odd depths let the
inverting cells' rise and fall apart). Held out: NAND2 x 6, INV x 10, mixed
chains of depth 3 to 8, and the pairs INV-NAND2, NAND2-INV, INV-NOR2,
NOR2-INV with mix4b and mix6b (added after a first round whose only held-out
misses were short mixed chains; fitting on the pairs was tried and made the
fit unphysical, so they stay held out and show where the view fails).
`fit` solves least squares of the *relative* window
error (the 15 % target is relative, so a depth-1 chain weighs as much as a
depth-8 one) over the training chains, each by the input edge whose clocked
path is the longest (what OpenSTA reports; least-squares steps, halved until
the cost drops, then the edges re-chosen, from two starts), with each cell's
a and k pulled toward the common value of its edge (uniform chains cannot
separate everything: an even chain of an inverting cell only sees a_rise +
a_fall). The pull's weight is chosen per corner by leave-one-out over the
training chains only, among the weights whose view is physical (k >= 0 and
no clocked delay below zero, in the training stages or anywhere in the
clocked Liberty's tables). A non-inverting cell (AND2, BUF: two inverting
stages inside, each output edge passes one inner rise and one inner fall;
its uniform chains show only the slower edge) has one a and k for both
edges. `fit` writes both files of both corners. Cells not in the training chains get the largest a and k of
each edge (stated in the Liberty header; unverified). `report` writes
`reports/clocked_timing.md`: the fitted a, k per cell and edge, and per
corner and chain the STA window and fmax next to the simulated ones, the
error and the role, and a summary of the worst errors; where the view misses
15 % the summary says so. Corners: tt = mos_tt 1.2 V 25 °C
(`views/otadia_tt_1p20V_25C.lib`); slow = mos_ss 1.08 V -40 °C
(`views/otadia_ss_1p08V_m40C.lib`, sim/characterize.py corner ssm40).

**Where it holds, and where not** (figures: the report's summary). The view
fits the training chains, depth 1 included (the offset per input edge takes
the bench's ideal input edge), and predicts the held-out uniform and long
mixed chains; it does *not* hold within 15 % everywhere. The misses are
short chains where cells of different kinds meet (the pairs, mix3) and, at
the slow corner, the INV chains' odd/even pattern (inv3), which is not
additive: the windows of INV chains at slow grow less with each added stage
(concave in depth), and a pair's window is not the sum of what each cell
costs in its own uniform chain. The rise/fall split of a is fitted where
the chains tell it least (only sums are seen in even chains), so a path
whose edges differ from every training chain's (INV-NAND2 at slow) can be
far off. A model beyond a sum of per-stage costs (e.g. a stage's cost
depending on its driver's cell and edge) is not expressible in a Liberty
table of one cell, and is left open.

On a block: `sim/clocked_timing.py predict --corner tt --netlist block.v
--top block` prints the window and the predicted fmax of any netlist of
Otadia cells, or by hand:

    read_liberty views/clocked/otadia_tt_clocked.lib
    read_verilog block.v; link_design block
    set otadia_transition_mhz 40
    source views/clocked/otadia_tt_clocked.sdc
    report_checks                      ;# slack >= 0: right logic at 40 MHz

The multiplier is not in the report yet: its FA_X1 is not in the library
(issue 13); once it is, `predict` takes its netlist (FA_X1 gets the default
a, k until uniform FA_X1 chains are added to the training).

| check | what it shows |
|---|---|
| `clocked_timing` | OpenSTA's DC path of every chain equals the report's; each committed clocked Liberty and SDC is exactly what the fit of the report's training rows generates; one held-out chain per corner is right at the predicted fmax / 1.15 and wrong at fmax / 0.85 (within 15 %) |
| `fault_clocked_delays_halved` | the clocked Liberties with every delay value halved: `clocked_timing` must fail |

## Simulation after extraction (`sim/`)

- **Extraction**: Magic (`$PDK_ROOT/ihp-sg13g2/libs.tech/magic`) extracts each
  generated GDS with all coupling capacitance (`cthresh 0`); resistance is not
  extracted (the cells' wires are a few µm of Metal1/Metal2, well below an ohm
  against MΩ-range diode resistance at the evaluation peak). The cells are
  tapless, so the lone cell's NWell and substrate are tied by name to VPHI and
  VSS as the row's TAP cells do (`sim/pex.py`). Devices run with
  **`pre_layout=0`** (the model's schematic overlap/fringe additions off; the
  extracted netlist carries its own). The kit's `sg13g2_inv_1` is extracted the
  same way from the kit GDS for the CMOS comparison.
- **Clocks**: VPHI = 0.9 + 0.3 sin(2π·2f·t), VPHIB = 0.3 − 0.3 sin(2π·2f·t),
  VSS = 0, VDD = 1.2 V DC, f the transition frequency (clock at 2f). Input
  pulses (0/1.2 V, 100 ps edges) switch at (k + 3/4)·Tc, where VPHI is at its
  minimum and an evaluation phase starts; outputs are read at the evaluation
  peaks (k + 1/4)·Tc.
- **Robustness**: every ngspice run goes through `run_deck` (sim/twopascl.py): a
  run that stops before its end time (non-zero exit, "timestep too small", a
  missing or truncated wrdata file) is an error naming the deck (a copy is kept
  in `build/sim/failed/`), never data. Energies are integrated inside ngspice at
  reltol 1e-4; `energy_converged` re-runs two table points with a 4x finer step
  and reltol 1e-5 and requires < 1 % change; a row whose logic is wrong prints
  no saving ("—"). Planted: `fault_sim_early_stop`, `fault_sim_truncated_line`,
  `fault_sim_truncated_rows`, `fault_energy_coarse`.
- **Logic criterion**: at every evaluation peak after two input periods, high
  ≥ 1.0 V, low ≤ 0.5 V, and the logic right. Not relaxed anywhere.
- `make reports` regenerates `reports/energy.md` (energy per cycle per supply,
  2PASCL vs `sg13g2_inv_1` at 1.2 V, against frequency and load, each row with
  its logic verdict; equation (3) from `otadia eq3` with thresholds extracted by
  constant current) and `reports/fmax.txt`; the plot goes to
  `build/sim/energy.png` (not committed).

## Fuzzing (`checks/fuzz.mk`)

`make test` builds the CLI a second time with AddressSanitizer and
UndefinedBehaviorSanitizer (`build/engine-asan`, `-O1`, its own folder) and
runs `checks/fuzz_run.py` on the corpus of `tests/cases/fuzz/`: the committed
small inputs listed in `expect.txt` (each with the tag, and line, its error
must carry), and the cases of `cases.py`: huge, long, binary and random files
generated at test time from a fixed seed, every library cell truncated at five
points, mutations of NAND2_X1, cut and binary templates, wrong paths
(directory, `/dev/zero`, a FIFO, spaces, non-UTF-8 bytes), bad arguments and
parameters, `lef`, `limits`, `eq3`, routing failures; and the unsafe writes
(a device node when root, a FIFO, symbolic links, a directory, `-o` equal to
an input or the template, an output kept after a failure, huge names). Each
case runs in its own folder holding an earlier output; the check prints one
line per case and `0 crashes, 0 hangs, 0 sanitizer reports, 0 with files
changed or left behind, 0 untagged or not naming their file`. Run it alone:
`python3 checks/fuzz_run.py --engine build/engine-asan/otadia --work build/fuzz/x`.

The router's own tests (in `unit_tests`) read `tests/cases/route_*.sym`: a
straight two-pin net, a net that needs Metal2, shared diffusion, a multi-pin
net, pins that must stay accessible, rail and VDD access, diodes, a column that
reaches its rail only at full effort (`route_full_effort`), one at capacity that
only negotiated congestion wires (`route_negotiated`: four nets across every
column of its middle, rip-up leaves two unrouted), the cell below with
`wiring tight`, which negotiation then wires (`route_tight`), and one cell that
cannot be routed even with rip-up (six gates whose n and p diffusion chains
cross each other), whose report is asserted.

# Pending pieces of issues 11 and 12 (not library cells yet)

Nothing here is in `cells/`, so no check, view or block picks it up. This
folder keeps the state of the work so that it can be taken up again.

## DFF_X1: landed

DFF_X1 is a library cell now (`cells/dff_x1/`, declared with `ff` in its
`.toml`): kit LVS, DRC between TAPs and in the abutment array, Liberty with
an `ff` group, setup, hold and clock-to-Q in 2PASCL operation
(`sim/ff_char.py`), the Verilog flop model, a datasheet and the
`dff_<corner>` shift-register checks are in `make test` (see the README).
Its design history (the sizes for mos_ss 27 C) is in its `.sym`.

## RDFF_X1: blocked by the row

A balloon latch on the always-on **VDD** needs pMOS devices whose source is
VDD (1.2 V DC). Every pMOS of a cell sits in the row's one NWell, which the
TAP cells tie to VPHI (0.6 V at the clock minimum; 0 V in a gated row whose
header is off): a p+ source at 1.2 V in it forward-biases. Nothing on VDD
with a pMOS can be drawn until one of these exists (a request for the lead,
who owns the engine and the template):

1. **An NWell island on another net inside a cell**: the `.sym` names the
   devices that go into it and its net (`nwell VDD` ... ), the engine draws it
   NW.b (0.62 um) from the row's NWell band and an n-tap on VDD (Metal2 VDD
   rail, as TIELO reaches VSS). The row's NWell band would have to stop
   around it (today it runs the full width of every cell).
2. Or the **row NWell on VDD** instead of VPHI (the TAP's n-tap on the
   Metal2 VDD rail): every pMOS body at 1.2 V, never below a source or drain
   in any phase (2PASCL pMOS then see a body effect only in the hold phase,
   where VPHI < 1.2 V), a VDD balloon needs no island, and a header could
   even sit in a gated row. This changes every cell's extraction (`sim/pex.py
   --well`) and needs the benches rerun.

## Engine requests from this issue

- **Router** (done: full effort with rip-up and reroute, see the README):
  before it, nets were wired one at a time, in order of first appearance
  (diffusion nets before gate-only nets), with no rip-up. DFF_X1's first
  drafts (4 to 5 nets left unrouted, before the retry) showed a net routed
  early walling in a gate pad of a later net (its Metal2 over the pad's only
  Via1 landing). Its layout (`cells/dff_x1/dff_x1.sym`) was found by a
  search over device orders (the pass gates' n and p devices staggered by
  two slots, the keepers as pMOS stacks). With the retry, wider pass gates
  (`wtn=1.0u`, or `1.5u` with `wn=0.8u`, or `wtn=1.0u wn=1.0u` as size
  overrides) still left 2 to 3 nets unrouted; mos_ss 27 C was fixed by wider
  I1N/I3N and the slave keeper instead (see its `.sym`).
- **Pins off the four rails**: a pin declared `power`/`ground` whose name is
  not VPHI/VPHIB/VSS/VDD gets no label and no pin shape (cellgen.cpp pins
  only input/output/inout pins off the rails), so the switches' virtual rails
  VVPHI/VVPHIB are declared `inout` and the LEF says `USE SIGNAL`. With
  labels for such pins the LEF could say `USE POWER`/`USE GROUND`.

## Issue 11: FA_X1 (`fa_x1/`)

The depth-2 adder that stood here (input inverters, S as one complex gate on
both polarities of A, B, CI) was right as a schematic with 15 mV to spare at
mos_ss 27 C and could not be routed: its sum gate needs six literal nets
plus X and S across every column, more than the Metal1/Metal2 tracks the row
leaves there (the router's `OTADIA_ROUTER_CUTS=1` prints the cut). It is in
the git history.

Now: the **mirror adder** (`fa_x1.sym`, `fa_x1.cdl`; the reasoning is in the
`.sym` header): COB = !maj(A, B, CI) from the pins, SN = !(A B CI + COB
(A + B + CI)), output inverters, unshared stacks written with `node`, one
shared D2. For it the engine gained `node` and `pcontacts high` (and the
router its negotiated stage and `wiring tight`).
- Its hand CDL as a schematic is right at mos_tt 27, mos_ss 125 and mos_ss
  27 C with about 170 mV to spare (worst low 0.333 V at mos_ss 27 C).
- `fa_x1.sym` (62 sites, D2 12 fingers) routes, kit DRC 0 in the TAP
  contexts, kit LVS PASS against the CDL; but extracted it is WRONG already
  at mos_tt 27 C (5 rows: S falls late where all three inputs flip, COB must
  fall, then SN rise, then S fall; COB's wire and coupling add about 8 fF).
- `fa_x1_order1403.sym` (66 sites: D2 16 fingers, the COB inverter one
  finger, another device order found by the order search) extracted is right
  at mos_tt 27 and mos_ss 125 C and WRONG at mos_ss 27 C (31 rows: SN rises
  through the 3-pMOS stack {A, B, CI} of 0.71 um, the widest p finger, too
  late). Next: that stack doubled (n and p, to keep the gates aligned), or
  less input load; the width allows about 4 more sites.
- The standard shared-stack mirror adder (COB driving one sum device per
  row; 67 sites, routed with `wiring tight`) extracted: right at mos_tt 27
  and mos_ss 125 C, WRONG at mos_ss 27 C (31 rows). With g1403's extracted
  wire capacitance added to the hand CDL, mos_ss 27 C stays wrong with the
  logic devices, the output inverters or D2 doubled (25-33 rows) and even
  with the wire capacitance at a quarter (12 rows): at mos_ss 27 C three
  stages in one evaluation phase (COB, SN, S) after the bench's two INV_X1
  input stages do not settle (reports/logic_depth.md: two loaded INV_X1
  stages at mos_ss 27 C).
- The depth-2 adder now routes (unshared `node` stacks, `pcontacts high`,
  `wiring tight`, 69 sites; the order search's orders ae864b1f, bf732ced,
  d718ef86), but extracted it is wrong at every corner (ae864b1f: 8 rows at
  mos_tt 27 and at mos_ss 125 C; the three orders 40-46 rows at mos_ss 27 C;
  `sim/twopascl.py truth` on `sim/pex.py` of the routed GDS).
So no full adder found so far is right after extraction at mos_ss 27 C at
50 MHz (the bench of issue 11, item 2); the mirror adder is right at
mos_tt 27 and mos_ss 125 C. Until one is right at the three corners it stays here, and
the multiplier's checks wait for it (`make mult_status`).

## Issue 11: HA_X1: landed

HA_X1 is a library cell now (`cells/ha_x1/`): the XOR2_15T_X1 network for S
and CO = NOR2(AN, BN) from its inverters (two parallel series pMOS stacks of
0.71 um, nMOS two fingers of 0.3 um per input), both outputs two stages from
the pins, one D2 of 10 x 2.35/0.58 um shared on X; 56 sites. The earlier
forms (XOR2_8T pass network: 6 wrong rows at mos_ss 27 C; the 52-site
XOR2_15T + NOR2 order with the NOR at the far end: 2 wrong rows, AN rising
late) failed extracted at mos_ss 27 C; placing the NOR directly beside the A
inverter (short AN) makes the extracted truth-table bench right at mos_tt 27,
mos_ss 125 and mos_ss 27 C (`tt_ha_x1_*`), with kit LVS PASS and DRC 0 in the
context and abutment-array checks. The reasoning and what was tried are in
`ha_x1.sym`.

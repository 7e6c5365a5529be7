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

A depth-2 adder re-laid as **unshared series stacks** (48 devices: three
input inverters AN, BN, CN; CO = maj(A, B, CI) as three 2-nMOS stacks on
{AN,BN} {AN,CN} {BN,CN} and three 2-pMOS stacks on the same sets; S as four
3-nMOS stacks on the even-parity minterms and four 3-pMOS stacks on the odd
ones, whose gate sets are the same four sets; five D1, one D2 of 16 x
2.35/0.58 um; the reasoning is in `fa_x1.sym`). Each row is one diffusion
chain with the same gate on every slot, so no internal node needs wiring
(the shared tree of the git history needed M1..M4/Q1..Q4 wired and left
11-12 nets unrouted). Its hand CDL, as X cards at pre_layout=0 with
build/pex INV_X1, is right at mos_tt 27, mos_ss 125 and mos_ss 27 C, with
thin margins at mos_ss 27 C (worst high 1.016 V, worst low 0.486 V), after
narrowing the S and CO nMOS (0.35, 0.3 um) and the inverters' pMOS to one
0.71 um finger (the pending widths per device gave 17 wrong rows: a 3-pMOS
stack device can have only one 0.71 um finger in a shared-diffusion chain).
**Not routed**: the best device orders leave 4 nets unrouted (40-200 s of
full effort each; the orders tried are listed in `fa_x1.sym`), mostly gate
pads without a Via1 landing. **Too wide for a block** in any case: the n row
holds 21 logic gates and 16 D2 fingers, about 76 sites or more (estimate: 37 gate slots x 2), over the 70
sites between two TAP columns; 10, 12 and 14 D2 fingers fail the schematic
bench at mos_ss 27 C. No layout, so no LVS, DRC or extracted bench yet.
Its kit counterpart is declared already (`fa_x1.toml` `kit_netlist =
"fa_x1.kit.sp"`: sg13g2_inv_1 + sg13g2_nand2_1 + 2x sg13g2_xnor2_1 +
sg13g2_o21ai_1, what yosys/abc map the toml's function to on the kit
Liberty); it lands with the folder (`fa_x1.kit.sp` goes to `cells/fa_x1/`
too), and the energy report, the kit extraction list and the area table pick
it up from there.
XOR2_15T_X1 and HA_X1 have landed in `cells/`.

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

# The Otadia symbolic layout format

One file per cell (`cells/<name>/<name>.sym`). A cell is written as its
transistors **in order along the row**: the p row (top half, in the NWell) and
the n row (bottom half), each read left to right in the order the lines appear.
`#` starts a comment. Every error names `file:line:` and the cause
(`[ERROR SYM-00NN] cells/inv/inv.sym:7: unknown net 'Z' ...`).

| statement | meaning |
|---|---|
| `cell NAME` | first statement, once |
| `set NAME VALUE` | a named size, used as `$NAME` in `w=`/`l=`/`nf=` (one-line re-sizing) |
| `pin NAME input\|output\|inout\|power\|ground` | a terminal of the cell |
| `net NAME ...` | internal nets; every net a device uses must be a pin or a net |
| `node NAME ...` | internal nets that are an **uncontacted diffusion** between two gates: each joins two one-finger, non-tight transistors of one width written one after the other in one row (its RIGHT and the next one's LEFT) and is no gate; the two gates sit on neighbouring slots with no column, contact or metal between them (a series stack two slots narrower per node, its gate pads tall: `SYM-0057`..`0062`) |
| `pcontacts high\|full` | `high`: every p-row column is contacted only above the track below the p row (`pad_track` + 1), where one contact fits, so that track runs under the columns as a free Metal1 track (a cell whose wiring needs one more track across it); `full` (default): contacts over the whole diffusion |
| `wiring tight\|full` | `tight`: when neither plain effort nor rip-up and reroute wires the cell, negotiated routing draws Metal2 and the Metal1 steps across the tracks only as wide as the wire (0.21 µm, no Via1 endcaps along them) and each Via1's Metal2 landing with its endcaps across the column, so that Metal2 can run on every track instead of every other one (a cell at capacity, such as the full adder); `full` (default): the wire geometry of the other stages; any other word is `SYM-0063` |
| `nmos NAME GATE LEFT RIGHT [w=] [l=] [nf=]` | a transistor in the n row; LEFT/RIGHT are its diffusion nets |
| `pmos NAME GATE LEFT RIGHT [w=] [l=] [nf=]` | the same in the p row |
| `nmos`/`pmos NAME GATE LEFT RIGHT tight [w=]` | a *tight* transistor: one finger at l = Gat.a, its two columns one slot apart and its gate half a slot from each; its contacts move 15 nm outwards (Cnt.f), so a gate beyond them is at most 0.55 µm long (`PLC-0004`), and two tight devices do not share a column |
| `ndiode NAME TIED OTHER [flip] [w=] [l=] [nf=]` | diode-connected nMOS: gate and left diffusion on TIED (`flip`: TIED on the right) |
| `pdiode NAME TIED OTHER [flip] [w=] [l=] [nf=]` | diode-connected pMOS |
| `sites N` | the cell is at least N sites wide (fillers, which have no devices) |
| `break n\|p [N]` | force a diffusion break in that row; N (even) more empty slots after it line one row's devices up with the other's (at the row start: the first column moves N slots right) |
| `ntap NET` / `ptap NET` | a tap in the p row (n-tap, NWell) / n row (p-tap, substrate) |

A file is refused with a tagged error naming it (and the line) when it is
empty or only comments (`SYM-0044`), starts with a UTF-8 byte-order mark
(`SYM-0045`), holds a control byte, NUL or bytes that are not UTF-8
(`SYM-0046`, shown as `\xNN`, never raw), is a directory (`SYM-0041`) or not
a regular file (`SYM-0042`: a device or FIFO is never read). Also refused: an
internal `net` no device uses (`SYM-0051`), a transistor with both diffusions
on one net (`SYM-0052`), a cell without any `power`/`ground` pin (`SYM-0053`),
lengths in anything but decimal (`0x1p-1u`, `inf`, `nan`).

**Limits**: at most **64 devices** per cell (transistors and diodes; the 65th
is `SYM-0050`, before placement and routing: the library's cells have a few
dozen at most and routing time grows fast beyond that), 2,500 slots per row
(`SYM-0055`), 1 MiB per file (`SYM-0043`), 1,000 characters per line
(`SYM-0048`), 128 per name or value (`SYM-0049`).

Sizes: `w` per finger (default 0.5u, minimum 0.3u: a diffusion that holds a
contact), `l` (default 0.13u, minimum Gat.a), `nf` fingers (1..16). Lengths take
`u`/`n` suffixes; a bare number is in µm. A finger must also fit its row:
`otadia limits` prints the widest the generator draws in the n and p rows of
the template (`cell_w_max_nrow`, `cell_w_max_prow`); wider devices use `nf`.

**Shared diffusion** is implied: when a device's left diffusion net equals the
facing diffusion net of the device before it in the same row (fingers
alternate sides, so with even `nf` a device ends on its LEFT net), the two share
one contacted diffusion. Otherwise a break (Act.b) is placed.

Placement (`otadia::place`) puts the order on the **slot grid**: slot k is
the vertical line x = k · 0.48 µm, a Metal2 track. Contacted diffusion columns
and gates alternate on slots, so every column and every gate lies on a track;
shared columns are shared slots, a break skips a slot (Act.b), slot 0 and the
last slot stay empty (Act.b across abutted cells). A gate may be at most
0.58 µm long (one site minus Cnt.f and half a contact on each side). Every
gate pad sits on the template's `pad_track` (track 7, between the rows). A p
gate and an n gate on the same slot with the same net share one poly line and
one pad; a p gate on VPHI (the D1 diodes) is contacted under the VPHI rail, so
its slot may also hold an n gate of another net; any other pair of different
gates on one slot is an error (`CEL-0004`).

The cell generator (`otadia::generate_cell`) draws the row template, the
devices and the pads, then the **grid router** wires every net on the tracks:
Metal1 along the horizontal tracks (y = j · 0.42 µm), Metal2 along the vertical
ones, Via1 at crossings. A net it cannot wire is reported by name with the
reason (`blocked track`, `pin inaccessible`, `no Via1 landing`) and nothing is
written. Each signal pin keeps a free Via1 landing on a track for the block
router. Supply nets: p-row columns on VPHI reach their rail directly; an n-row
column on VPHIB whose diffusion reaches the lower row (D2) drops into its rail,
its contacts kept below track 4 so that tracks 4-6 cross it; a short one is
wired by the router through a Metal1 stub from track 2. VDD and VSS (Metal2, on
the top and bottom edges) are reached by a Metal2 stub from track 10 and 1.
Two pieces of one net closer than the space rule along one track are joined
into one wire.

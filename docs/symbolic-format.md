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
| `nmos NAME GATE LEFT RIGHT [w=] [l=] [nf=]` | a transistor in the n row; LEFT/RIGHT are its diffusion nets |
| `pmos NAME GATE LEFT RIGHT [w=] [l=] [nf=]` | the same in the p row |
| `ndiode NAME TIED OTHER [w=] [l=] [nf=]` | diode-connected nMOS: gate and left diffusion on TIED |
| `pdiode NAME TIED OTHER [w=] [l=] [nf=]` | diode-connected pMOS |
| `break n\|p` | force a diffusion break in that row |
| `ntap NET` / `ptap NET` | a tap in the p row (n-tap, NWell) / n row (p-tap, substrate) |

Sizes: `w` per finger (default 0.5u, minimum 0.3u: a diffusion that holds a
contact), `l` (default 0.13u, minimum Gat.a), `nf` fingers (1..16). Lengths take
`u`/`n` suffixes; a bare number is in µm.

**Shared diffusion** is implied: when a device's left diffusion net equals the
facing diffusion net of the device before it in the same row (fingers
alternate sides, so with even `nf` a device ends on its LEFT net), the two share
one contacted diffusion. Otherwise a break (Act.b) is placed.

Placement (`otadia::place`) turns the order into x positions on the 5 nm grid
and rounds the cell up to whole 0.48 µm sites of the row template
(`template/row.tmpl`). Wiring is the router's job.

# V2D layout

The voltage-to-delay converter (cell v2d) is drawn by a Magic script, layout/v2d.tcl, on the
kit's Magic technology. Nothing is committed as GDS: `make layout` netlists the schematics if
needed, runs the script and writes build/layout/v2d.mag, its subcells and build/layout/v2d.gds.
The script reads every W and L from the schematic netlists (build/xschem/v2d.spice,
vdl_cell.spice, dcmp.spice), so a change of size in a schematic reaches the layout at the next
`make layout`. Only the finger counts of the front end, the stage pitch and the cell height are
set in the script.

![V2D layout](v2d-layout.png)

The picture is made from the GDS by `$PYTHON_EXE layout/plot.py build/layout/v2d.gds doc/v2d-layout.png`.

## Floorplan

The block is 164.5 um wide and 21.7 um tall (3,688 um2 as signoff measures it). The front end
sits on the left and the two delay lines with their comparators on the right.

| cell | size (um) | contents | drawn by |
|---|---|---|---|
| v2d_front | 130.5 x 12.7 | input pair, followers, tails, diode loads and mirrors | layout/rowcell.tcl |
| vdl_path | 3.7 x 4.5 | one line of one stage (half a vdl_cell) | layout/stage.tcl |
| dcmp_half | 3.7 x 4.5 | one half of a delay comparator | layout/stage.tcl |

The lines block has four rows of eight cells, one column for each stage. From the bottom they
are the u line (vdl_path, flipped), the comparators' X halves (dcmp_half), their Y halves
(dcmp_half, flipped) and the d line (vdl_path). The block is mirrored about the VDD rail in its
middle, so each u net has the same shape, neighbours and crossings as its d net. The comparator
rows are shifted by 1.71 um, so that each stage output drops straight down (or up) in Metal2
onto its comparator's input gate.

Inside vdl_path the devices are drawn from diffusion, poly and contacts, like a standard cell:
NMOS hanging from a 1.2 um gap, PMOS standing on it. The starve device and the switch share one
diffusion, so the node between them (an, bn) has no contact at all. The starved node (ax, bx)
joins the two drains in Metal1 across the gap and reaches the output inverter's poly through
about 0.8 um of Metal1. The output runs to the next stage's input on one Metal1 track. The bias
gate (VBNA or VBNB) goes up in Metal2 to its bias line (ND or NU, Metal3 along the outer edge),
and the precharge gate goes down in Metal2 to PRE (Metal3 along the rail between line and
comparator). dcmp_half follows the same plan. Its latch node crosses to the other half over the
centre line, X in Metal3 and Y in Metal2.

The front end is the row cell of the first cut. Every device has a slot of its own, and the
nets run on Metal3 tracks between the PMOS and NMOS rows. VOP and VON have the two top tracks
to themselves, above two empty ones, and every other finger of the pair and of the followers is
mirrored, so that each gate column lies beside a source column. The degeneration resistor XR
(rppd, 0.5 um x 160 um, `bar 0`) lies under the channel that joins the front end's ports.

The ports are labelled in the top cell: VOP, VON, IBT, PRE and LAUNCH on Metal3 in the channel
under the front end, UP and DN on Metal1 at the right end of the lines, VDD and VSS on the front
end's rails.

## Matching

| devices | arrangement |
|---|---|
| XM1, XM2 (24u/1u) | 8 fingers each, ABBA four times, a dummy at each end |
| XMF1, XMF2 (12u/1u) | 4 fingers each, ABBA ABBA, dummies at the ends |
| XMT1, XMT2, XMD (6u/2u) | 2 fingers each, T1 T2 D D T2 T1, dummies at the ends |
| XMLP, XMCP, XMLN, XMCN (2u/0.5u) | 2 fingers each, LP CP LN CN CN LN CP LP, dummies at the ends |
| XMBP, XMBN (0.4u/0.5u) | side by side between two dummies |
| u line and d line | one cell, mirrored about the block's centre line |
| X and Y halves of each comparator | one cell, mirrored about the same line |

Each dummy has its gate, source and drain on its own rail, so LVS drops it. The fingers are
separate devices in parallel, which LVS merges.

## Extracted wiring of a stage

These figures are from the extracted layout (`signoff extract signoff/v2d.toml v2d`), as the
sum of every wiring capacitance on the net. Device junctions and gates are not included. The
vernier's wire estimates can be taken from this table.

| net | wiring (fF) | largest parts (fF) |
|---|---|---|
| ax, bx (starved node) | 0.69 | VSS 0.22, VDD 0.20, own output 0.12 |
| an, bn (switch to starve device) | 0.03 | VSS 0.01 |
| u, d (stage output, next input, comparator input) | 2.14 | PRE 0.54, VSS 0.49, VDD 0.47 |

Every stage gives the same figures within 0.01 fF, except the output of the first stage (2.13
fF, which also sees LAUNCH) and of the last (UP and DN, 1.75 fF). Each u net and its d net agree
within 0.05 %, and so do their couplings to PRE, LAUNCH and the bias lines (NU on the u line, ND
on the d line).

## Results

Run with `make && make layout && signoff run signoff/v2d.toml --only drc,lvs,pex,faults`, then
`signoff extract signoff/v2d.toml v2d`.

| check | result |
|---|---|
| DRC (kit's KLayout deck) | no violation |
| LVS (Magic and netgen) | 254 devices and 9 ports match, ports in the schematic's order |
| extraction (capacitance only) | 327.6 fF of wiring, in build/extracted/v2d.spice |
| planted fault (tests/faults/v2d_pair_split.patch) | caught by LVS |

The linearity row v2d_linearity_extracted was run once at tt (`signoff sim signoff/v2d.toml
v2d_lin --corner tt`) on this extraction, with the other blocks from their schematics. For
comparison, the same bench on the schematic (`--schematic`), which carries no wire estimates:

| figure at tt | extracted | schematic |
|---|---|---|
| linearity after trim (LSB) | 0.250 at trim code 13 | 0.377 at trim code 31 |
| delay gain at code 16 over its target (kd_ratio16) | 1.036 | 0.854 |
| delay gain at trim code 0 (ps/mV) | 1.25 | 1.04 |
| delay gain at trim code 16 (ps/mV) | 1.48 | 1.22 |
| delay gain at trim code 31 (ps/mV) | 1.76 | 1.43 |
| vernier step (ps) | 8.95 | 8.92 |

The drawn lines are about 22 % more sensitive than the bare schematic, because the schematic
no longer carries the stage wiring. The trim search now lands inside its range.

In the front end, VOP and VON each couple less than 1 fF to IBT and at most 1.44 fF to LP or
LN. VOP carries 46.8 fF of wiring and VON 47.7 fF, of which 25.6 fF is between the two.

## Known weaknesses

The front end is still one long row, and most of the block's area and wiring is there. IBT
couples 7.7 fF to LN, and the pair's gate columns couple VOP to VON by 25.6 fF. A compact front
end in the style of the lines would shorten every net in it. PRE is the largest coupling on each
stage output (0.54 fF), because its Metal2 drop runs beside the output's for about 1.6 um.

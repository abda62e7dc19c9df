# layout: the drawn lines were four times too sensitive

The first extracted V2D gave no linearity figure at tt. Its delay gain was 4.28 ps/mV at trim
code 0 and 5.14 ps/mV at code 16, where the schematic without wire estimates gives 1.04 and
1.22 ps/mV. One vernier step (8.83 ps) for each fine LSB (6.25 mV) asks for 1.41 ps/mV, so the
trim search ran out of range at code 0 and the sweep at that code lost the DN edge at +150 mV.

The cause was the wiring of the starved nodes. In the row floorplan each of the four terminals
on ax (and bx) reached a Metal3 track through a Metal2 column several microns long, so the node
carried 4.5 fF of wiring where the schematic assumed 0.5 fF, and the starved inverter's delay
and its sensitivity to the starve current grew with that load. The nodes an and bn added 2.7
fF, and each stage output 21 to 27 fF.

The stage is now drawn as one compact line cell (vdl_path), mirrored for the other line. The
switch and the starve device share a diffusion, the starved node stays in Metal1 and poly, and
the output reaches the next stage and the comparator without leaving the stage's column. The
extraction gives 0.69 fF on ax and bx, 0.03 fF on an and bn, and 2.14 fF on each stage output,
equal on both lines.
With this layout the linearity bench at tt gives 1.48 ps/mV at trim code 16, a trim code of 13
and 0.25 LSB after trim.

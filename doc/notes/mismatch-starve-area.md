# vdl: a larger starve device shrinks the step faster than its mismatch

Sizing the starve devices of vdl_cell up at equal W/L, with the bias diodes of vdl_bias scaled
alike, lowered the step's sigma but lowered the step itself more. At tt over 30 samples
(benches/vdl_mismatch.sp, schematic), four times the gate area gave a sigma of 4.6 ps on a
nominal step of 4.3 ps, and sixteen times gave 3.1 ps on a step of 0.57 ps, against 10.4 ps on
8.5 ps with the present 1/0.5 devices. Four times the area by length alone (1/2, diodes 0.4/2)
gave 4.5 ps on 2.5 ps.

The cause is the node between the switch and the starve device (an, bn). It sits at ground
while the stage waits, and the starve device's gate and drain capacitance hang on it. When the
switch closes, the starved node shares its charge with it at once, and that part of the fall
does not depend on the current. Every square micron of starve gate adds to this share, so the
stage gets faster (160 ps, 121 ps and 87 ps a stage) and the current-controlled part of its
delay, which makes the step, gets smaller.

A netlist-only check showed how much of the present delay is charge sharing. With the starve
device moved above the switch, so that its source node is cleared through the switch rather
than from the starved node, the same sizes gave a stage of about 340 ps and a step of about
21 ps at tt.

A bias diode must also keep the 0.5 um length of the starve devices it is mirrored to. Diodes of
1.6/2 with the cells unchanged halved the line currents (step 16.8 ps, stage 226 ps).

Still open: no sizing of this cell meets the step rows. The figures and the analysis are in the
mismatch document, under Sizing.

# Whole converter: the upper coarse bins read one code high

At the centre of each coarse bin (signoff sim bins at tt, 2026-12-20, extracted V2D) the fine
count read 24 in bins 0 to 3 and 25 in bins 4 to 7. The typical ramp shows the same step at the
0.6 V coarse transition: the top of bin 3 reads its ideal codes, and bin 4 reads 1 LSB high from
its first code (0.601562 V gave 130 for 128, which also leaves codes 128 and 129 out of the
ramp's located transfer).

The fine count's zero does not depend on the bin, so the step comes from the residue path: the
residue left in bins 4 to 7 is about 3 mV (1 LSB) more positive than in bins 0 to 3. The DAC
selects taps T1 to T7 through NMOS switches, T9 through a transmission gate and T11 to T15
through PMOS switches, so the charge that the selected switch injects onto the sampled node
changes sign and size at mid-scale. That is the likely cause, not yet shown by
a run. The coarse-bin row (within 1 LSB) holds, and the typical ramp's INL sits at its limit of
1 LSB because of this step.

`make convert` on a clean clone (2026-12-20, the same circuit) read 127 for code 127 and 130 for
code 128, and exited 1 because the second code is 2 LSB high.

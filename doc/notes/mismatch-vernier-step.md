# vdl: the vernier step does not survive mismatch

The step of one stage inside the line (slow less fast path delay, benches/vdl_mismatch.sp) came
out with a sigma of 9.6 ps at tt, 14.3 ps at ss_cold and 6.4 ps at ff_hot over 30 fixed-seed
samples, against 0.5 ps a stage and nominal steps of 8.0, 9.9 and 6.0 ps (schematic, `signoff sim`,
2026-12-20). In 6 of the 30 samples at tt the mean step of four stages was zero or negative, so
that line would never bring DN level with UP.

The spread has two parts of about the same size:

| part | sigma at tt | where it comes from |
|---|---|---|
| common to every stage of a sample | about 7 ps | the vdl_bias output diodes XMBVP and XMBVN (W/L 0.4/0.5) |
| different from stage to stage | 6.4 ps | the starve devices XMSA1 and XMSB1 (1/0.5), then the switches XMNA1 and XMNB1 (0.5/0.13) |

The split comes from single-bench ngspice runs at tt outside signoff, with the kit's mismatch
switched off (mm_ok=0) on every device but the group named, eight seeds each: the two bias diodes
alone gave a common sigma of 7.5 ps and no stage-to-stage part; the cells alone gave 4 to 5 ps a
stage and 2.4 ps common.

Both parts follow from the way the step is made. The step is the delay difference of two starve
currents about 12 % apart, so a current error of a few percent in either path is a large share
of it. A 0.4/0.5 diode has a sigma(Vt) of about 8.7 mV in this kit, worth 10 to 15 % of its
current, and it sets the current of every stage at once. A 1/0.5 starve device has about 5.5 mV,
and each stage has one in each path.

Still open. Sizing was tried and reached neither row (the mismatch document, under Sizing, and
the note on the starve device's area). The common part is a gain error, which the trim could take
only if it were well inside the trim range of +-20 %; it would need much larger bias diodes and
mirrors (sigma(Vt) below about 1 mV). The stage-to-stage part is the wander of DR-14 and would need
a stage with about 0.3 % current matching, far beyond the present devices, or a larger step for the
same delay.

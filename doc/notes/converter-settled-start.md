# Converter runs: the subtractor's common mode started far from where it settles

The ramp's trim search at ff_hot (residue chain, trim codes 16 and 24) found a fine step of only
22.7 and 24.9 between residues of +50 and -50 mV, against 32, while v2d_lin put the V2D's gain at
0.96 of the vernier step there. The chain's two conversions showed why: the subtractor's output
common mode sat at 871 and 771 mV at LAUNCH, not near 640 mV, and the V2D's gain falls with its
input common mode. The deck started CMC at VBN + 4 mV, which is right at tt, but the loop settles
with CMC 80 mV higher at ff_hot, so the outputs started near a rail and the switched-capacitor
loop had not pulled them back by the second conversion.

Every whole-converter and chain deck now starts CMC and the outputs where the loop settles at
that corner. A short run of the sampling switch, DAC, subtractor and V2D over 12 conversions
(about 100 s of one core) gives them; the last two conversions must agree within 1 mV, or the
bench fails. It read CMC 0.427, 0.480 and 0.375 V and an output common mode of 618, 605 and
639 mV at tt, ss_cold and ff_hot (standalone runs, extracted V2D).

From that start the chain at ff_hot read 626 and 638 mV in its two conversions and a step of
28.6 at code 16. The first conversion still starts low, so the trim search now runs a warm-up
conversion ahead of the two it measures. The whole converter at tt read 613, 611 and 614 mV in its
first three conversions, and the same codes as before (112, 113 and 114 read 113, 114 and 115), so
the ramps keep their warm-up conversion.

The runs before this change at ff_hot are void. The ramp after trim at ss_cold, where the old
start was within 5 mV, stands.

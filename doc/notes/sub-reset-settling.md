# Subtractor: unity-gain reset does not settle in 9.4 ns

sub_settle met its 15 ns settling row, but the settled value was wrong.
At the end of the reset phase (PHE), 20 to 80 mV of differential output was
left from the previous conversion, and alternating residues of +50 and
-50 mV read 104/-112 mV at ss_cold, 119/-48 mV at tt and 125/+40 mV at
ff_hot instead of ±99 mV.

In the unity-gain reset the switch resistance lies across Cf, so the
feedback factor falls from 1 at low frequency to Cf/(Cf + summing-node
load), about 1/3, at high frequency. The lag doublet sat near the crossover
at every switch width: the reset loop had 14 to 32° of phase margin and
rang at about 285 MHz. A larger Miller capacitor (up to 216 fF) raised it
to only 31 to 38°.

The reset is now a divider. The reset switches stay across Cf, and a third
switch of 1.14 times their width joins the two summing nodes. Because the
switch ratio matches the capacitor ratio, the differential feedback factor
is 1/3 at every frequency. The reset loop has 69 to 79° of phase margin,
and the state at the end of the reset no longer depends on the previous
conversion. The op-amp offset is no longer stored. It reaches the output as
3 Vos and belongs to the residue-path offsets of the correction budget.

Four mismatch samples at tt show the cost. The output offset spreads with
σ ≈ 6.5 mV, which is about 2.2 mV at the op-amp input and 3.2 mV referred
to the residue. That is well over the 2 mV the budget allows for
residue-path offsets. This is still open.

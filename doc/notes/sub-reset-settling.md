# Subtractor: unity-gain reset does not settle in 9.4 ns (open)

sub_settle meets its 15 ns settling row, but the settled value is wrong.
At the end of the reset phase (PHE), 20 to 80 mV of differential output is
left from the previous conversion. The next residue carries that memory.
In the bench, which alternates residues of +50 and -50 mV, the output reads
104/-112 mV at ss_cold, 119/-48 mV at tt and 125/+40 mV at ff_hot instead
of ±99 mV.

In reset, the NMOS switch (about 8 kΩ at ss_cold with body effect, 1.6 kΩ
at tt) and Cf form a pole-zero doublet with the 0.5 pF summing node. The
doublet sits near the crossover of the reset loop. A small switch leaves a
slow tail, and a large one (W = 32 µm, 1 kΩ at ss_cold) moves the doublet
into the crossover and the loop rings. Switches of 4, 8, 16 and 32 µm all
left 20 to 37 mV at ss_cold.

This is not fixed yet. The next steps are a phase-margin bench for the
reset configuration, a larger Miller capacitance switched in during reset,
and a transmission-gate reset switch.

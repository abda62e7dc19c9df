# opamp_lg: operating point with the real CMFB

The bench used to set CMC at DC with a controlled source (VB plus the output common-mode error),
so its phase margins were taken with the outputs at VCM, while the subtractor's outputs sit above it
in the amplify phase. With the real switched-capacitor CMFB in the bench, CMC has no DC path and has
to be given a level for the ac runs.

Holding CMC at the level it has in a transient failed in two ways. The common-mode gain from CMC to
the outputs is high, so a CMC a few mV off put the output common mode at a rail (0 V or 1.14 V at
tt). With the summing nodes tied to the outputs at DC, the operating point also fell into the stuck
state with the outputs low (see the note on the op-amp's stuck state), which a held CMC cannot leave.

The bench now runs five conversions of the whole subtractor with the real CMFB, the V2D load and the
DAC, and reads CMC and the output common mode late in the fifth amplify phase. For the ac runs, CMC is
tied through 1 MH to the outputs' DC average (two 1 MH inductors) plus the difference it found. This
closes the common-mode loop at DC only, so the operating point keeps the transient's output common
mode (621 mV against 620 mV at tt) and has no stuck state, and it is open at every frequency the
margins are read at.

At ff_hot the transient used to stop with 'timestep too small' at the end of an edge (0.5 ns, the
end of PHS's rise, or 9.47 ns with other shunts), every time. The cause was the bench's own 1 GH
chokes. The nodes they join carry almost no other conductance, and at the short step ngspice takes
at a breakpoint the inductors' L/dt terms are many decades above the conductances around them,
so the step was cut until it failed. With every choke at 1 MH the same deck runs at every corner.
At 1 MH a choke is still above 6e10 ohm at 10 kHz, where the lowest frequency is read, and passes
under 1e-13 A in the 237.5 ns transient, so neither run is changed by it.

At ss_cold the operating point of the transient then failed (gmin and source stepping), with 1 GH
as with 1 MH, once CMC had been moved to VBN plus 4 mV before the run. The transient now starts from
VSHIFT's own level, and the five conversions bring CMC to its working point at every corner.

The run at the real output common mode now reads as follows (schematic, `signoff sim` of opamp_lg,
2026-12-20):

| corner | output CM (mV) | loop gain (dB) | pm (deg) | cm_pm (deg) | reset pm (deg) |
|---|---|---|---|---|---|
| tt | 619.8 | 63.0 | 60.1 | 60.2 | 71.7 |
| ss_cold | 608.8 | 63.0 | 62.7 | 59.7 | 65.5 |
| ff_hot | 639.2 | 59.8 | 58.4 | 59.5 | 75.5 |

The margins are about 5 deg lower than before the V2D's input pair was widened to 24 um (65.5 deg
pm at tt), most likely because the outputs now drive three times its gate capacitance. That was
not separated from the phase timing, which changed in the same interval.

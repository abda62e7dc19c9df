# Whole-converter ramp: fine codes scatter by several LSB

In the whole-converter ramp at ss_cold (trim code 5, found on the residue chain),
the fine count F moved by up to 4 codes against a 1 LSB input step and went down
in 12 places (for example 31, 35, 32 for three rising inputs), while the residue
chain, run at reltol 1e-4, gave F within a tenth of a code of a straight line.

Likely cause, not yet shown by a run: the whole converter is simulated at
reltol 1e-3 with a free step of up to 500 ps, the only setting whose operating
point converged and whose cost fits a CI run. At that tolerance the edge times
along 72 vernier stages may not be resolved to the 24 ps of one step. A circuit
effect (memory in the subtractor or the V2D from one conversion to the next) is
not ruled out.

Not fixed. A transient at reltol 1e-4 from the converged operating point (two
passes: the operating point written out, then a transient from it) is the next
step, at about five times the CPU, which a whole ramp at three corners cannot
have inside CI's two hours. The ramp rows stay open in signoff/pending.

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

The whole-converter runs now take their solver setting as a parameter, and
`make reference` compares the setting CI uses with a tight one (reltol 1e-4,
trtol 1, maximum step 20 ps) on the same conversions, run side by side. The
rule is that every edge lead at the delay comparators agrees within δ/8.

| setting | s of one core a conversion | worst lead error |
|---|---|---|
| reference: reltol 1e-4, trtol 1, maximum step 20 ps | 769 | |
| CI: reltol 1e-3, trtol 1, maximum step 50 ps | 347 | 9.3 ps (0.57 δ) |

Schematic as of 20 December 2026 (parallel PRE reset not yet in), typical
corner, trim code 16, codes 126 to 128, one run of `benches/reference.py`
outside signoff with the timing logic co-simulated; δ is 16.3 ps, from the
slope of the reference's leads. At the CI setting the edge lead at the first
comparator reads 6 to 9 ps smaller (the V2D's starved stages), and the error
then drifts by about 0.25 ps a stage along the line, so the located F of code
128 reads 8.59 against 8.93. The rule is not met yet.

Runs of one, two and three conversions at the CI setting cost 437 to 449, 728
to 731 and 1,040 s of one core, so a conversion costs about 295 s and each run
about 150 s more for its operating point and the lines' first launch.

With the parallel PRE reset and the new V2D and vernier (schematic of
20 December 2026, 05:00 build), three conversions at the CI setting cost 846 s
of one core at tt and 763 s at ss_cold, about 282 and 254 s a conversion with
the start included. The reference run on that circuit is still to be recorded.

## The reference itself was too coarse

The V2D decks of v2d_lin showed that a 20 ps step reads the V2D's gain about 4 % low (see the note
on the v2d_lin time step), so the 20 ps reference above was not a reference. It now holds 5 ps inside the race windows. One run of
`benches/reference.py` at tt, codes 127 and 128, standalone, compared it with three settings on
the same conversions (schematic of 20 December 2026, V2D without wire estimates):

| setting | s of one core a conversion | worst lead error |
|---|---|---|
| reference: reltol 1e-4, 20 ps, 5 ps in the race windows | 551 | |
| reltol 1e-3, 50 ps (the CI setting before) | 216 | 9.13 ps (1.03 δ) |
| reltol 1e-3, 50 ps, 10 ps in the race windows | 295 | 3.70 ps (0.42 δ) |
| reltol 1e-4, 50 ps, 10 ps in the race windows | 459 | 4.13 ps (0.47 δ) |

The located F of the four settings stays within 0.5 of the reference's (38.16 and 10.64), and
every setting gave the same codes. With the step held in the race windows, reltol no longer sets
the error, and the tighter tolerance costs 1.6 times as much for nothing. CI now runs at reltol
1e-3 with 10 ps in the race windows. The rule of δ/8 is still not met (0.42 δ).

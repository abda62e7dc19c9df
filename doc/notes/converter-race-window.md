# Whole converter: a step held only in the vernier's race

ngspice has no time-varying maximum step, so the whole-converter runs can hold
the step inside the race windows (37 to 53 ns into each conversion, LAUNCH to
the last ss_cold decision) and leave it free elsewhere with a `window` in the
solver setting. This is step control of the testbench and touches no block.
In each window a sine burst and a cosine burst drive a lone 1 pF capacitor
each, on nodes connected to nothing else. The capacitors' truncation error
holds the step near the window's value, and a second source of opposite sign,
started a whole number of periods later, cancels each burst so that the step
is free between windows. The step goes as the cube root of reltol times trtol,
and the burst frequency follows both.

PWL corners are no substitute. ngspice cuts the step to a tenth of the corner
spacing after every breakpoint, so corners every 20 ps gave 2,218 points in a
10 ns window against 500 for a 20 ps cap (a small RC deck).

## Measured

Schematic, typical corner, trim code 16, codes 127 and 128, one stand-alone
run of `benches/reference.py` with the timing logic co-simulated, all settings
on the same copy of the netlists (20 December 2026, 05:32 build). δ is
9.68 ps from the reference's leads, so δ/8 is 1.21 ps. CPU is one core's
seconds for the run divided by its two conversions, so it includes the start.

| setting | s a conversion | accepted points | step in the race (median) | worst lead error |
|---|---|---|---|---|
| reference: reltol 1e-4, trtol 1, 20 ps everywhere | 777 | 11,324 | 7.1 ps | |
| reltol 1e-3, trtol 1, free, window near 10 ps | 443 | 5,492 | 9.4 ps | 7.61 ps (0.79 δ) |
| reltol 1e-3, trtol 1, free, window near 20 ps | 335 | 4,096 | 16.8 ps | 9.84 ps (1.02 δ) |
| reltol 1e-4, trtol 1, free, window | 713 | 9,082 | 6.8 ps | 1.27 ps (0.13 δ) |

The window works as a step control: outside the race the step opens to
500 ps and no run collapsed. It does not make the runs accurate. At reltol
1e-3 a race step finer than the reference's still misplaced leads by 5 to
10 ps, and code 128 read 127 against the reference's 126. The error is set by
reltol, not by the step. At reltol 1e-4 the circuit holds the race step near
7 ps by itself, so the window only saves points between races, and those are
cheap: 20 % fewer points gave 8 % less CPU.

The output common mode at LAUNCH was 602.5 and 612.2 mV in the two
conversions of every setting, so the first conversion still starts unsettled
(see the first-conversion note).

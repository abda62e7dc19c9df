# Timing logic: the 40 MS/s schedule

MODE = 1 runs from a 320 MHz CLK, so a conversion is 25 ns and each of its
eight slots 3.125 ns. As at 20 MS/s, the phases are decoded from the slot count
on both CLK edges, which places every edge on a 1.5625 ns grid. Halving the
20 MS/s schedule left the subtractor 9.4 ns, the V2D and vernier 4.7 ns and the
latch 1.6 ns (DR-12), so MODE = 1 has its own decode.

| t (ns) | event | 20 MS/s (ns) |
|---|---|---|
| 0 | track: PHE rises (PHS after the delay gate); EN and STB fall at the same edge | 0 |
| 3.125 | sample: PHE falls, then PHS | 9.375 |
| 6.25 | latch strobe (STB) | 15.625 |
| 9.375 | DAC enable (EN) | 18.75 |
| 15.625 | FT of the previous conversion captured (CAPF), D registered, DV high for one CLK cycle | 56.25 (next conversion) |
| 17.1875 | LAUNCH falls and PRE starts | 25.0 |
| 18.75 | CT captured (CAPC) | 43.75 |
| 20.3125 | PRE ends | 34.375 |
| 21.875 | LAUNCH rises | 37.5 |
| 25.0 | EN and STB fall, next track | 46.875 (EN), 50 (STB) |

Each block then gets the following time:

| interval | MODE = 1 (ns) | MODE = 0 (ns) |
|---|---|---|
| track | 3.1 | 9.4 |
| PHR to the latch strobe (about 0.8 ns after the sample) | 2.3 | 5.4 |
| latch strobe to DAC enable | 3.1 | 3.1 |
| DAC enable to launch (subtractor settling) | 12.5 | 18.75 |
| launch to the end of the residue (track) | 3.1 | 12.5 |
| launch to the fine capture (V2D and vernier) | 18.75 | 18.75 |
| PRE | 3.1 | 9.4 |
| end of PRE to launch | 1.6 | 3.1 |
| sample to D | 37.5 | 46.9 |

The latch and the vernier keep their 20 MS/s time, and the subtractor keeps
two thirds of it. The track and the preamps' settling shrink the most, so the
40 MS/s ramp (ramp_tt40) is the figure that judges them.

EN stays on until the next track so that the residue holds while the V2D
edges are in flight (up to 2.5 ns after launch at the slow corner). It falls at
the edge that raises PHE, and PHS follows PHE through the delay gate, so the
DAC tap and VIN never meet on the sampled node. STB falls at the same edge,
after the V2D edges have left, so the DAC selection may move while EN turns off.

The fine capture comes 18.75 ns after launch, after PRE would otherwise have
cleared FT, so PRE and the fall of LAUNCH wait half a slot after the capture
edge. The encoder's FT-to-D path is timed as a two-period path for this reason
(see the note on the encoder's fine path at 320 MHz).

## Changing MODE

MODE is taken at the CLK edge that starts a conversion, and the conversion in
progress finishes on its old schedule. The first conversion on the new schedule
also captures the previous conversion's FT at the new schedule's time. Going
from 0 to 1 with CLK doubled at that edge, the capture comes 28.1 ns after the
last 20 MS/s launch. Going from 1 to 0 with CLK halved there, it comes only
9.4 ns after the last 40 MS/s launch, against the 18.75 ns that either schedule
gives. The ideal model resolves in 6.4 ns, so the logic bench reads every code
across the change. The transistor vernier's later delay comparators decide
after that capture at every corner, at the slow corner up to 11.5 ns after
launch, so the code of the last 40 MS/s conversion can be lost at any corner
when its fine count is large. MODE must be steady from
1 ns before to 0.5 ns after that edge, because a change inside it can leave the
two halves of the decode on different schedules for one conversion.

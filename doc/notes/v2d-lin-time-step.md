# v2d_lin: the time step set the delay gain

The V2D bench measured Kd at a 50 ps maximum step and the vernier step δ at 20 ps. Its trim search
failed at tt (no code within ±0.75 % of the target, with a 1.8 % step between codes 17 and 18), and
the ±150 mV sweep left residuals of ±4 ps that jumped from point to point instead of following a
smooth curve.

The starved stages are crossed in a few large steps at those settings. One gain deck at code 16
(tt, Vd = ±50 mV) gave these values of Kd against the maximum step:

| maximum step (ps) | 50 | 20 | 10 | 5 | 2 |
|---|---|---|---|---|---|
| Kd (ps/mV) | 1.3968 | 1.3878 | 1.4592 | 1.4623 | 1.4634 |

The whole-line deck is much less sensitive. On one netlist at tt it read δ = 8.918 ps at 20 ps and
8.955 ps at 10 ps, but the zero-input count F, whose boundary lies near T0 = 23.8 δ, read 23 at
20 ps and 24 at 10 ps. A step of 20 ps or more reads Kd about 4 % low, and Kd converges below 10 ps.

The V2D decks of v2d_lin now run at a 5 ps maximum step and the line deck at 10 ps. With the V2D
decks alone at 5 ps, the gain steps became even (0.97 to 1.11 % a code) and the largest residual of
the sweep at the trim code fell from 0.59 to 0.34 LSB at tt. The bench takes several times as long
as before.

The same error was in the whole-converter runs, whose race windows ran at a 50 ps step in CI and
20 ps in the reference. Both now hold a smaller step there (see the note on converter timing
accuracy).

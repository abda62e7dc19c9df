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

With the V2D decks at a fixed 5 ps maximum step and the line deck at 10 ps, the gain steps became
even (0.97 to 1.11 % a code) and the largest residual of the sweep at the trim code fell from 0.59
to 0.34 LSB at tt. The bench then took several times as long as before.

The same error was in the whole-converter runs, whose race windows ran at a 50 ps step in CI and
20 ps in the reference. Both now hold a smaller step there (see the note on converter timing
accuracy).

## Held step

Most of a gain or common-mode frame is the PRE reset or idle, and the measured edges race for under
2 ns after LAUNCH. These decks now hold the small step only in a window of each measured frame, with
the sine bursts of `benches/stepcontrol.py`, and leave the step free up to 50 ps elsewhere. The
window opens 0.3 ns before LAUNCH and closes 2.3 ns after it, against a last measured edge at
1.71 ns (ss_cold, common-mode deck). The bench fails when a measured edge falls outside its window,
so a slower circuit or corner must widen the window rather than leave an edge at the free step.

A held step is not a fixed one. The burst holds the step near its target but lets it wander (1.2
to 3.6 ps for a 2.5 ps target on the burst alone), and the edge times scatter with it. At a held
5 ps the edges moved by up to 1.8 ps against the fixed 5 ps step, Kd read up to 1.7 % low at tt
(code 24), and the trim code at ss_cold changed from 16 to 15. The decks therefore hold 2.5 ps, at
which every Kd agreed with the fixed 5 ps step within 0.2 %.

The wandering step also makes ngspice reject about a quarter of its time points, and each rejected
point costs Newton iterations. The hold therefore pays only where the measured edges take a small
part of the deck. The sweep decks, which measure 11 of 12 frames, took 13 % more iterations with the
hold, and the line deck, which races over half of each frame, took 4 % more at a held 10 ps. Both
keep their fixed steps (5 ps and 10 ps), so δ, F and the linearity figures are exactly those of the
fixed steps.

For the linearity row alone, `--linearity-only` runs the line, the gain decks that the trim search
asks for and the sweep at the trim code. It skips the other gain codes, the sweeps at codes 0 and
31 and the common-mode deck, and prints only the figures that those decks give.

## Measured

Extracted V2D, the other cells from the schematic. The fixed-step figures are from the bench before
the change. The held-step figures take the gain and common-mode decks at the held 2.5 ps, at
ss_cold from a `--linearity-only` run.

| figure | tt, fixed | tt, held | ss_cold, fixed | ss_cold, held |
|---|---|---|---|---|
| kd_ratio16 | 0.9866 | 0.9873 | 1.0054 | 1.0064 |
| kd_ratio_trimmed | 0.9976 | 0.9978 | 1.0054 | 1.0064 |
| trim_code | 17 | 17 | 16 | 16 |
| gain_step_pct_max | 1.174 | 1.219 | 1.370 | |
| cm_lead_ps | 8.490 | 8.510 | 5.350 | |
| err_lsb | 0.2461 | 0.2461 | 0.7461 | 0.7461 |

CPU seconds of one core for each deck at tt, each pair run side by side on the same load:

| deck | fixed step | held step |
|---|---|---|
| gain (code 16) | 32.8 | 29.0 |
| gain (code 24) | 42.2 | 34.6 |
| common mode | 138.8 | 100.8 |
| sweep (code 17) | 150.5 | 172.3 |
| line (held 10 ps) | 327.7 | 336.8 |

The full bench at tt comes to about 1,130 s against 1,220 s. The linearity-only run needs the line,
three gain decks and one sweep, about 570 s.

# v2d: the wider pair made the sweep more curved

After the pair was widened to W/L 24/1 for tail headroom, the ±150 mV sweep at the trim
code left 5.7 ps (0.59 LSB) from its best-fit line at tt, against 0.50 LSB with the 8/1 pair
(signoff sim v2d_lin, 2026-12-20). The current swing at ±150 mV grew from ±18.0 % to ±18.8 %
at tt (single-block operating point). A starved line's delay goes as 1/I, so its gain grows
toward the ends of the input range, and the narrow pair's own compression had cancelled part
of that. The wide pair, with a larger gm against the same resistor, compresses less.

The degeneration resistor is now about 80 kohm (rppd 0.5/160) instead of 70 kohm, which
cuts the swing to about ±16 %. The residual from the 1/I law goes as the square of the
swing once the gain is trimmed, so the error should drop by about a quarter. The vernier's
replica pair in vdl_bias carries the same resistor, so delta falls with Kd and the ratio
between them does not move.

It did not drop. With the 80 kohm resistor the sweep at the trim code left 0.59 LSB at tt
and 0.60 LSB at ss_cold (signoff sim v2d_lin, 2026-12-20). The residuals at ss_cold have the
S shape of the 1/I term, about ±5 ps. At tt they do not: the largest one, about 5 ps, sits at
Vd = -30 mV alone, in the runs with both resistors. The sweep runs at a 50 ps maximum time
step, and a single point that far off the line looks like the time grid rather than the
circuit. Still open: the sweep needs a tighter step (and a check that two step settings
agree on a changing input) before the resistor is sized from it.

## The drawn V2D at a 5 ps step

With the V2D drawn and its extraction simulated, and the bench's V2D decks at a 5 ps step, the
sweep at the trim code left 0.24 LSB at tt and 0.12 LSB at ff_hot, but 0.74 LSB at ss_cold
(signoff sim v2d_lin, 2026-12-20). The ss_cold residuals are now smooth and follow a cubic: a
least-squares cubic over ±150 mV has 25 ps of x³ term at ss_cold against 6 ps at tt, on a delay
difference of about 290 and 230 ps. The single-point jumps at tt that this note suspected were
the time grid, and they are gone.

The cubic at ss_cold is three to four times that at tt, so the pair's compression, which is set
for tt, no longer cancels the 1/I term there. A pedestal current in both lines, which lowers
the swing ratio at every corner, or a less degenerated pair are the next steps. Both change the
drawn V2D.

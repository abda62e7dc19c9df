# vdl_bias: the replica no longer matched the v2d pair

With the v2d pair resized for tail headroom (W/L 24/1, tails 6/2) and the vernier's replica
pair left at 8/1 and 4/2, Kd x 6.25 mV / delta at code 16 read 0.993 at tt, 1.092 at ss_cold
and 0.884 at ff_hot (signoff sim v2d_lin, 2026-12-20), a wider spread than the 0.899 to
1.024 before. At ff_hot the wide tails sit at a low gate voltage, the half-size pair copies
leave saturation, and the tail reference ends about 170 mV below the tails' sources. The v2d
pair then lost about 5 % of gain at ff_hot and gained about 3 % at ss_cold, and the replica,
built as before, did not follow.

The replica's pair, tails, pair copies and resistor now have exactly the v2d sizes, so both
see the same corner effects and delta follows Kd again.

With the replica matched (and both resistors at 80 kohm) the ratio read 0.983 at tt, 1.062
at ss_cold and 0.911 at ff_hot (signoff sim v2d_lin, 2026-12-20). The spread is narrower
than with the replica unmatched, but still wider than before the pair was resized, and the
ff_hot end keeps only about 1 % of margin.

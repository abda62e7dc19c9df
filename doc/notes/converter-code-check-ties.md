# Typical ramp: two codes one below the located transfer

The typical ramp at trim code 16 (extracted V2D, CI setting, signoff sim ramp_tt on
2026-12-20) met its INL row at 1.0 LSB, but its code check found two conversions whose codes
differ from the transfer located from their edge leads. At 0.557813 V the encoder gave 114, and
the leads put the input 0.128 LSB past the transition to 115. At 0.560938 V it gave 115 against
116.121.

The located position interpolates the lead along the line, and the comparator that should have
fired saw a lead of about 0.12 to 0.13 δ, about 1.2 ps. The delay comparator decides with a
nominal offset of about 1.4 ps in the mismatch runs' mean (doc/mismatch.md), so a lead smaller
than that loses the race. No comparator is dead, and both conversions are the third and fourth of
one piece, so the piece boundary plays no part.

The check's tolerance of 0.05 LSB stays as it is, because the row exists to find a dead or
swapped comparator, and the fix belongs in the comparator: its offset is a sixth of δ, the
largest that the plan allows. The row is listed as missed.

# V2D gain off centre at the typical corner

With the first v2d_bias (fixed part 18 uA) the ratio Kd x 6.25 mV / delta was
0.89 at tt with trim code 16, so the typical ramp, which runs before trim, would
have put the coarse step about 1.8 LSB off. The residue chain gave a fine step of
29.8 codes (32 wanted) between +50 and -50 mV with the fixed part at 16.2 uA.

Cause: the fixed part of the trimmed tail set the V2D current about 9 % high.

Fix: the fixed part is now 15.6 uA (W 6.25 um against the 4 um input diode). Kd
goes roughly as 1/I^2.3, so this centres code 16 at tt; the trim keeps its 31
units of 0.13 uA.

The tail has since been redesigned for the pair with the replica-set vernier step, and its
fixed part and units no longer follow these values. The current sizes and the reason for
them are in the note on the v2d_bias trim range.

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

## Centred for the converter's common mode

Once the whole-converter runs started the subtractor's common-mode loop where it settles
(doc/notes/converter-settled-start.md), the typical ramp at code 16 read an INL of 2.0 LSB, with
codes 128 and 129 missing at the coarse step (sign-off run of commit 5fcac57, tt). Before, the
ramp's pieces had started with the output common mode at 603 to 607 mV and drifted up; settled,
it sits at 618 mV, and the V2D's gain, which falls as its input common mode rises, was about
6 % short of the vernier step, 2 codes over a coarse step. v2d_lin, which drives the V2D at
600 mV, had put code 16 within 1.3 % at tt.

The fixed part of v2d_bias is now 3.18 um (was 3.3 um), about five trim units (61 nA each) less
current, so that code 16 gives about 5.5 % more gain. v2d_lin, at 600 mV, now reads code 16
that much above the vernier step, which its 0.9 to 1.1 row still holds at every corner.

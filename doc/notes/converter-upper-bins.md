# Whole converter: the upper coarse bins read one code high

At the centre of each coarse bin (bins bench at tt, extracted V2D, trim code 16) the fine count
read 24 in bins 0 to 3 and 25 in bins 4 to 7, and the typical ramp read 130 for code 128. The
located fine position shows no step at mid-scale. It rises steadily, by about 0.25 LSB a bin,
from 24.36 in bin 0 to 25.93 in bin 7 (24.5 is ideal), and the count changes at mid-scale only
because every bin already sits about 0.6 LSB high (see the last section).

## Cause

The ladder's taps sit closer to 0.6 V than their nominal voltages. The 10 ohm reference
sources carry the ladder's 222 uA and the 80 uA of the bias block's VCM divider, so VREFP and
VREFN sit 3.0 mV inside 1.0 and 0.2 V, and every tap moves toward mid-scale by 0.75 % of its
distance from it.

| Tap | Nominal (V) | Before (mV off) | After (mV off) |
|---|---|---|---|
| T1 | 0.25 | +2.64 | +0.01 |
| T7 | 0.55 | +0.38 | 0.00 |
| T9 | 0.65 | -0.38 | 0.00 |
| T15 | 0.95 | -2.64 | -0.01 |

The DAC puts VS on the real tap, so the residue carries the tap's error, and bin C reads about
0.25 LSB x (C - 3.5) away from its ideal position. The coarse comparators use the same taps,
which only moves their thresholds inside the redundancy.

The DAC switches are not the cause. In the residue chain at tt, VS settles on the selected tap
to within 0.02 mV, and the differential output at LAUNCH equals twice the change of VS from the
end of track to LAUNCH to within 0.05 to 0.45 mV in bins 3 and 4 alike. Neither the switch type
(NMOS, transmission gate, PMOS) nor the comparators change the residue by more than 0.05 LSB.

## Fix tried and not kept

Shortening the end segments R0 and R15 from 7.5 to 7.03 um takes 13.6 ohm off each end, so the
drop across each reference source and its end segment equals one segment and the taps keep their
nominal voltages. From an operating point of the ladder and bias block the end taps then stayed
within 0.33 mV of nominal at every corner, and the residue chain read the same fine position in
bins 0, 3 and 4 (25.14, 25.13 and 25.15, against 24.35, 24.99 and 25.26 before).

The ladder keeps its equal segments all the same. The shortened ends make the taps uniform only
for 10 ohm sources, and every ohm away from that moves T1 and T15 by about 0.26 mV, so with a
stiffer reference the end bins would carry the error with the opposite sign, as a real step of the
ladder rather than a gain error. With equal segments the ladder scales with whatever reaches its
pins, and the replica that sets the vernier step takes its two taps from the same ladder. What the
bench sees is then a gain error of the reference path, 0.75 % with 10 ohm sources, which the
datasheet states with the references' current. It also moved the subtractor's zero offset at
ss_cold from 2.991 to 3.002 mV, past its row (doc/notes/sub-reset-switch-width.md).

## Open

Beside the ladder's slope, every bin reads 0.6 to 0.9 LSB above its ideal fine position (with the
shortened ladder the bins bench read F = 25 in all eight). The subtractor's output at zero
residue is 0.2 to 0.4 mV (0.05 LSB), so this offset lies in the V2D and the vernier, which follow
the subtractor's output common mode (600 to 650 mV at LAUNCH). At trim code 16 the fine gain is
also about 6 % low in the whole converter, which puts the ends of each bin about 1 LSB off. Code
128 sits at the low end of bin 4, so even with an exact residue it reads 130: its located fine
position is 10.21 against 8.5, and code 127 reads 39.34 against 39.5.

A conversion that follows a full-scale input step (bin 0 to bin 7) carried 2.6 mV more residue
than one after a small step. This was seen once in the chain and has not been traced.

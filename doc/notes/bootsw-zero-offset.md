# bootsw: zero-residue offset at ss_cold moved with the boost

With the internal rail and a 12 um square boot capacitor, sub_settle at ss_cold read 3.029 mV at
zero residue, so the sub_zero_offset row (3 mV) was missed. The earlier switch read 2.972 mV.
The row is set by the residue that the subtractor's reset leaves behind (see the note on the
subtractor's zero offset), and that residue grows as the sampling switch's gate drive falls:

| boot capacitor | vd_reset (mV) | zero offset (mV) |
|---|---|---|
| earlier switch, 11 um | -5.65 | 2.972 |
| 11 um, VDDL | -6.26 | 3.232 |
| 12 um, VDDL | -5.87 | 3.029 |
| 13 um, VDDL | -5.61 | 2.893 |

Fix: the boot capacitor is 13 um square. These runs were made with the V2D schematic as its
load. With the extracted V2D that the sign-off configuration now loads the subtractor with,
sub_settle at ss_cold reads 2.991 mV with this switch and 3.074 mV with the earlier one, so the row
holds by 9 uV. The subtractor's reset is the place to win margin back.

# Subtractor: zero offset at its limit at ss_cold (wider reset switches tried, not kept)

The subtractor's zero offset read 2.991 mV at ss_cold against a limit of 3 mV, and the ladder's
shorter end segments moved it to 3.002 mV. The offset comes from the reset, which left 5.6 mV of
the previous residue on the outputs at ss_cold, where the 4 um reset switches have under 0.5 V of
gate drive.

The reset switches are now 6 um, and the divider switch across the summing nodes is 6.75 um, so
the ratio of the two on-resistances (0.88) and the loop's feedback factor during reset stay as
they were. The sub_settle bench with the new ladder gives:

| Corner | Zero offset (mV) | Residue left by the reset (mV) | Settling error at 15 ns (mV) |
|---|---|---|---|
| ss_cold | 1.30 | -1.78 | 0.015 |
| tt | 0.52 | 0.40 | 0.029 |
| ff_hot | 1.35 | 4.71 | 0.168 |

At ff_hot the wider switches leave 4.7 mV of the previous residue with the opposite sign, which
the zero offset row still holds with 1.6 mV to spare. After this change the whole converter was
run only at tt (bins bench). Every bin reads as before, and the residue at LAUNCH stays within
0.6 mV of twice VIN less the tap.

The change is not kept. It was made for the shortened ladder, which is not kept either
(doc/notes/converter-upper-bins.md), and the opposite residue it leaves at ff_hot is a memory
from one conversion to the next that no whole-converter run at ff_hot has measured. With the
4 um switches the zero offset stays at 2.99 mV at ss_cold, within its row.

# Subtractor: offset at zero residue

The whole converter read fine codes 1 to 2 LSB high at the centres of the coarse bins, and the
subtractor's op-amp offset is no longer stored. sub_settle now measures the differential output with
VIN at the selected tap (0.55 and 0.65 V), less twice the residue that VS actually saw, after a
residue of the other sign.

Without mismatch this offset is small at tt and ff_hot (0.18 and 0.59 mV), so the subtractor's
differential output is not where the 6 to 12 mV behind the converter's high codes comes from.
At ss_cold it reads 2.9 mV, just inside the 3 mV row: 5.7 mV of the previous residue is left at
the end of the reset there, because the reset switches have under 0.5 V of gate drive. Switches of
6 um (was 4 um) left 1.6 mV and read 1.2 mV at zero residue in a stand-alone run, but ff_hot then
read 1.8 mV, so the change waits for a run of all three corners.

The output common mode is the larger error (21 mV high at tt and 41 mV at ff_hot in the amplify phase),
which moves the V2D's lead through the V2D's common-mode sensitivity (see the note on the CMFB's
second refresh pair).

With mismatch the divider reset still passes 3 Vos to the output (about 6.5 mV sigma at tt, from
four samples of the first cut), so the offset row holds only for the mismatch-free circuit. Storing
the op-amp offset needs a reset loop that is stable at a feedback factor of 1 (see the note on the
reset settling), which is still open.

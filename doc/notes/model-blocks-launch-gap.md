# Model blocks: a launch right after PRE lengthened the lead

The first block decks of the model bench took their edge timing from the V2D offset bench: PRE falls
at 0.05 ns and LAUNCH rises at 0.15 ns. At tt, with zero input and trim code 16, the V2D's lead of UP
over DN came out at 36.7 ps, the lead at the first vernier stage at 263.6 ps, and the line's own count
at zero input at F = 28. The model built from these figures put its fine zero 4 to 7 codes high, and
its trim search left the fine range at code 16 (F read past 48 at +50 mV of residue).

The converter ends PRE 3.1 ns before LAUNCH. With the same gap in the decks, the V2D's lead at zero
input is 3.3 ps, the lead at the first vernier stage 231.6 ps, and F = 24 at zero input, as the V2D
bench's whole-line deck reads it. A launch 100 ps after PRE falls meets stages whose reset devices
are still turning off.

The fix: every block deck of the model that launches edges (the whole line and the V2D lead under
mismatch) waits 3.1 ns after PRE falls, as the converter does.

The step of a few stages launched together (vdl_mismatch, also 0.1 ns after PRE) reads 8.57 ps,
against 9.2 to 9.5 ps along the whole line. The model therefore takes its step, stage delay and zero
lead from a straight line through the leads of the whole line (stages 2 to 48), and only the spreads
from the short decks, the common part as a fraction of their own nominal step.

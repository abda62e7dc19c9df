# Whole converter: the first conversion of a run reads high

The whole-converter runs start the subtractor's loop with `.ic` (CMC a few mV
above VBN, the summing nodes and outputs at VCM), so the warm-up conversion
was dropped. Three conversions of the same input (code 127, typical corner,
trim code 16, CI setting, timing logic co-simulated, schematic of 20 December
2026) then gave a located F of 41.02, 40.64 and 40.77, and a lone conversion
of code 127 read D = 129.

Cause: the outputs' common mode at LAUNCH was 600.1, 606.3 and 610.6 mV in the
three conversions, so the loop does not start where it settles, and the V2D's
lead follows the input common mode (the design review, RV-2). The differential
residue agreed within 0.4 mV.

Fix for now: every ramp and bins piece starts with one warm-up conversion
again, and the first conversion is not read. The second conversion still sits
about 4 mV low, worth 0.13 code. Starting the loop at its settled common mode,
or a V2D whose lead ignores the common mode, removes the warm-up.

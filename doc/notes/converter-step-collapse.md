# Whole-converter runs stopped with a collapsed step

Two pieces of the typical ramp, with different inputs, both stopped at 254.96 ns
(the fifth conversion, 1.5 ns after LAUNCH) with "Timestep too small ... cause
unrecorded", after the encoder's bridges had been given the analog trtol of 7
(`set xtrtol=7`) to speed the runs up. At that instant no saved node was moving
fast, and the same time in both pieces points at the event-driven side rather
than the circuit. The residue chain, which has no bridges, stopped the same way
at reltol 1e-3 and runs at 1e-4.

Fix: a piece whose step collapses runs again with trtol 1 at the bridges (the
simulator's own choice). The residue chain keeps reltol 1e-4. The cause is not
found; each retry is printed in the bench's log.

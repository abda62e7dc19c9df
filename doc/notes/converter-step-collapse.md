# Whole-converter runs stopped with a collapsed step

Two pieces of the typical ramp, with different inputs, both stopped at 254.96 ns
(the fifth conversion, 1.5 ns after LAUNCH) with "Timestep too small ... cause
unrecorded", after the encoder's bridges had been given the analog trtol of 7
(`set xtrtol=7`) to speed the runs up. At that instant no saved node was moving
fast, and the same time in both pieces points at the event-driven side rather
than the circuit. The residue chain, which has no bridges, stopped the same way
at reltol 1e-3 and runs at 1e-4.

The retry that followed (a piece whose step collapsed ran again with trtol 1 at
the bridges) doubled the cost of `make convert` and hid the failure, so it is
gone: a collapsed step now fails the run. The whole-converter runs use trtol 1
and a 50 ps maximum step (the tool notes trace the collapse to a slow starved
stage crossed in a 200 ps step, not to the bridges), and a smoke run with the
logic co-simulated at the old setting (reltol 1e-3, trtol 7, free step)
collapsed again 2.9 ns after the first LAUNCH, at 18.5 ns, while the lines ran
from their operating point. The sharper V2D and vernier edges are the fix.

# bootsw: opamp_lg stopped at its first time step

The opamp_lg deck instances the sampling switch as part of the subtractor's input. With the
switch's internal rail in place and a 14 um square decoupling capacitor on VDDL, the deck stopped
at tt at its first transient step (2.5e-14 s, timestep too small, trouble with node vbn), so
opamp_pm and opamp_cm_pm had no value. The operating point itself converged in every variant,
and the failure follows the netlist rather than the circuit:

| switch variant | opamp_lg at tt |
|---|---|
| earlier switch, each of four small netlist changes | runs |
| VDDL decoupling 13.9 um square | runs |
| VDDL decoupling 14 um square | stops at 2.5e-14 s |
| VDDL decoupling 15 um square | stops at 2.5e-14 s |
| VDDL decoupling 16 um square | runs |
| 16 um square, PHI divider in rppd | stops at 2.5e-14 s (node phs) |

The deck reaches its operating point only through gmin stepping at every corner, and a change of
0.1 um in a capacitor outside the loop decides whether the first step converges. The cause inside
the deck was not traced, and the deck is not part of the switch.

Fix: the decoupling capacitor is 16 um square (about 380 fF, which also trims the droop of VDDL
when the top plate recharges, from 0.28 to 0.26 V at ff_hot). With the final switch opamp_lg
runs at tt, ss_cold and ff_hot.

Two weak points of the deck remain, and neither is a fault of the switch. Its first operating
point is found only through gmin stepping at every corner, and at ss_cold_high it failed once (NaN
from the bias outputs onwards) and passed in a later run after other blocks changed. Its
last ac run, the reset configuration, holds PHS high, where the switch's boosted gate and top plate
have no DC path and only leakage sets them. That operating point failed at ss_cold_rcfast after
both phase margins had been measured. The deck needs node sets (or a transient start) for the bias
outputs and for the switch's internal nodes before a change in a block it instances can be
trusted not to stop it.

# bootsw: opamp_lg stopped at its first time step

The opamp_lg deck instances the sampling switch as part of the subtractor's input. With the
switch's internal rail in place and a 14 um square decoupling capacitor on VDDL, the deck stopped
at tt at its first transient step (2.5e-14 s, timestep too small, trouble with node vbn), so
opamp_pm and opamp_cm_pm had no value. The operating point itself converged in every variant,
and the failure follows the netlist rather than the circuit:

| switch variant | opamp_lg at tt |
|---|---|
| earlier switch, any of three small load changes | runs |
| VDDL decoupling 13.9 um square | runs |
| VDDL decoupling 14 um square | stops at 2.5e-14 s |
| VDDL decoupling 15 um square | stops at 2.5e-14 s |
| VDDL decoupling 16 um square | runs |
| 16 um square, PHI divider in rppd | stops at 2.5e-14 s (node phs) |

The deck reaches its operating point only through gmin stepping at every corner, and a change of
0.1 um in a capacitor outside the loop decides whether the first step converges. The cause inside
the deck was not traced, and the deck is not part of the switch.

Fix: the decoupling capacitor is 16 um square (about 380 fF, which also halves the droop of VDDL
when the top plate recharges). opamp_lg runs at tt, ss_cold and ff_hot and at seven of the eight
crossed corners. At ss_cold_high its operating point fails (gmin stepping, source stepping and the
transient operating point all fail, with NaN from the bias outputs onwards). The deck needs a
robust start, for example node sets on the bias and V2D nodes, before any further change of the
switch can be trusted not to stop it.

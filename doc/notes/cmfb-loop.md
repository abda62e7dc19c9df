# CMFB: unstable and slow common-mode loop

In the first cut, CMC acted only through the NMOS and PMOS mirror that
feeds the first-stage loads. The mirror node adds a pole near 20 MHz, and
with 40 fF sense capacitors the common-mode loop had -13° of phase margin
at 60 MHz.

A 300 fF capacitor from CMC to ground made the loop stable, with 60° of
margin. It also left only 15 dB of common-mode loop gain and a charge on
CMC that the refresh capacitors never correct. In transient, the output
common mode drifted by 0.3 V within each phase and settled near 0.8 V
instead of 0.6 V.

The fix is to let CMC also drive the second-stage NMOS sinks directly.
That path has a single pole at the output and dominates at high frequency,
while the mirror path keeps the DC gain. The grounded capacitor is removed,
and Ca and Cb are 50 fF each. With these changes the common-mode phase
margin is 63 to 64° and the margin of the differential loop is unchanged.

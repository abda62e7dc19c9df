# opamp_lg: wrong operating point for the common-mode run

The bench sets the DC state of the switched-capacitor CMFB with a
controlled source, CMC = VB + (output CM - VOCM), fed through 1 GH. At
ss_cold, the second operating point (the one after the break moves to CMC)
converged to outputs at 0.10 V and CMC at -1.43 V. In that state the
junctions of the CMFB switches were forward biased, and the common-mode
loop gain read -201 dB.

A hard min/max clamp on the source made Newton fail at other corners
because the clamp has a corner in its slope. The source is now limited
smoothly to VB ± 0.3 V with tanh, and both runs converge at every corner.

The reset-configuration run (the divider switches on) converged at ss_cold
to a state with the outputs low, where the loop gain read -183 dB. A
.nodeset of 0.6 V on the outputs and summing nodes starts every operating
point near the right state. All runs now converge to outputs at 602 to
606 mV.

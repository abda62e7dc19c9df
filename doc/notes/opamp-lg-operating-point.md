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

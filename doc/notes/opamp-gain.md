# Op-amp: open-loop gain below 70 dB

The first cut (NMOS pair, PMOS loads, PMOS second stage) reached only
50 dB. Short and medium-length sg13_lv NMOS devices have an intrinsic gain
gm/gds of 15 to 35 at the drain voltages that fit in 1.08 V, even at
L = 2 µm, so the NMOS pair and the NMOS sinks limited both stages.

The pair is now cascoded. The cascode gate comes from a diode with
L = 0.13 µm that sits on the tail node. Its threshold is about 0.17 V above
that of the L = 0.5 µm cascode at every corner, so the pair keeps about
0.17 V of Vds as the input common mode and the process move. The output
sinks are cascoded with their gates at VCM. The loads and the second stage
use four and eight fingers. With these changes the loop gain in the amplify
configuration is 60.9 to 64.7 dB (about 71 to 75 dB open loop) over the
three corners. ff_hot is the lowest because the load PMOS has only 0.38 V
of Vds there.

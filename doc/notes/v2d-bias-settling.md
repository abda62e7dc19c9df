# v2d: delay depended on the previous input

In a sweep with a launch every 10 ns, the first point of every run sat 0.6 LSB off the line
of the others, in whichever direction the sweep started. The starve gates of the lines hang
on diode-connected mirrors, and with L = 1 um the P-block gates carried about 250 fF. With
the diode's 1/gm of about 16 kohm, the node settled with a time constant near 4 ns, so a
change of Vd left a quarter of its step on the starve gates at the next launch.

The load diodes, mirrors and starve devices in v2d now use L = 0.5 um at the same W/L, which
cuts the gate area by four and the time constant to about 1 ns. The converter leaves 18.75
ns between the DAC step and the launch, so the history term is now far below a fine LSB.

# Op-amp: wide single-finger devices

A PMOS of W = 40 µm, L = 0.2 µm drawn as one finger carried 20 µA at
Vsg = 0.6 V, where the same device with four fingers carried 350 µA. An NMOS
of W = 16 µm in one finger mirrored 11.7 times the current of the W = 2 µm
bias diode instead of 8 times. The sg13_lv model is only valid for finger
widths of a few micrometres, so a wide single finger gives wrong currents.

Every device in the op-amp and CMFB now keeps its finger width at or below
5 µm. Mirrors of VBN use 2 µm fingers and mirrors of VBP use 4 µm fingers,
the same as the diodes in `bias`, so the current ratios hold.

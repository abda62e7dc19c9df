# dac_sel: wide single-finger PMOS

The T9 switch (0.65 V) measured 3.9 kohm at ss_cold against a hand estimate of 0.72 kohm. A single
30 um PMOS finger has a much higher |Vt| in these models than narrow fingers: at 0.65 V, ss_cold, it
conducted about 120 times less than the same width in 1.5 um fingers. The PMOS switches now use
fingers of 1 to 1.5 um (ng), and the T9 switch is 620 ohm. NMOS switches behave the other way (a wide
finger conducts better), so they keep one finger.

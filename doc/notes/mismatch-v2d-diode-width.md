# v2d: a wide line diode moves the gain past the trim at ss_cold

The V2D's line diodes XMBP and XMBN went from 0.4/0.5 to a single 1.6/0.5 finger at four times
the current (copies 8/0.5), to halve their threshold sigma. The offset fell as expected, but the
delay gain rose by 14 to 17 % at tt. On the linearity bench (benches/v2d_lin.py, extracted V2D)
the gain at code 16 read 1.41 of its target at ss_cold, and the trim search failed with code 0
still giving 1.17.

The cause is the narrow-width shift of the 0.4 um diode. Its threshold sits above that of the 1
um starve devices it is mirrored to, which gives the lines more current than the 2.5 x of the
drawn ratio, and the shift grows at ss_cold. A 1.6 um finger loses it, so the line current falls,
most at ss_cold. At tt the diode's gate sat 16 mV lower than before (561 against 577 mV).
Changing the copy ratio alone could not restore all corners (copies of 10/0.5 and 12/0.5 gave a
gain at ss_cold 1.58 and 1.48 times that at tt, against 1.30 before).

Fix: each diode is four 0.4/0.5 fingers (ng=4, and four fingers in layout/v2d.tcl), which keeps
the shift and still has four times the gate area. The gain then rises by 13 to 16 % at every
corner, which the trim takes, and copies of 9/0.5 would bring it within 5 % of the old gain.

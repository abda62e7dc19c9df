# v2d: larger PMOS mirrors slow the line gates

To lower the V2D offset, the line diodes XMBP and XMBN went from 0.4/0.5 to 1.6/0.5 at four times
the current, and the PMOS mirrors from 2/0.5 to 4/1 (XMLP, XMLN) with copies of 16/1 (XMCP,
XMCN). The offset sigma at tt fell from 7.5 to 4.4 fine LSB (schematic, 30 samples), but the
linearity bench (benches/v2d_lin.py, extracted V2D, tt) read 0.48 LSB after trim, a gain of 0.93
of its target at code 16, trim code 24 and a common-mode lead of 21.6 ps.

The cause is the gate area on LP and LN, which grew from 2 to 20 um2 and put a pole of about
3 ns on the mirror. After a 100 mV step of residue, the lead of the extracted V2D reached 37 %
of its final value in 2 ns, 74 % in 4 ns and 94 % in 8 ns, where the present mirrors settle
within 8 ns and overshoot by 4 % at 4 ns. The linearity bench launches 4 ns after each input
step, so it read the gain low and the sweep bent.

Fix: the copies stay at 0.5 um length and take four times the current by width (8/0.5), with
the PMOS diodes unchanged. LP and LN then carry 5 um2 of gate, and the lead settles as fast
as with the present mirrors (within 8 ns). The line diodes also need four narrow fingers, for
the reason in the note on the line diode's width.

# v2d: the low-current tail left saturation at ss_cold

At ss_cold, v2d_lin read err_lsb 0.78 at the trim code and moved the edge lead by 24 ps for
±30 mV of input common mode, against 6 ps at tt (signoff sim, 2026-12-20). A single-block
operating point of the v2d at ss_cold and code 16 showed the cause. With the pair at W/L 8/1
and the tails at 4/2, the tail of the low-current side sat at VDS 0.149 V against a VDsat of
0.152 V at Vd = +150 mV and a 0.6 V input common mode, and at 0.124 V for 0.57 V. That side's
current then followed the common mode (7.55 to 7.79 uA from 0.57 to 0.63 V), so the gain
depended on it and the cubic term grew at the ends of the input range.

The input common mode comes from the subtractor at 0.6 V and stays there, so the fix is in
the pair. The pair is now W/L 24/1, which lifts its sources by about 60 mV, and the tails and
their reference are W/L 6/2, which lowers VDsat to 0.134 V. The tail diode stays at the
tails' VDS through the half-size pair copies (now 12/1). At ss_cold and Vd = ±150 mV the
low-current tail now has 78 mV to spare at a 0.6 V common mode and 52 mV at 0.57 V, and its
current moves by 0.9 % over ±30 mV of common mode (single-block ngspice run with the
70 kohm degeneration, 2026-12-20). With the pair alone changed, the ss_cold sweep at the trim
code left 6.1 ps (0.52 LSB) from its best-fit line, against 0.78 LSB before (signoff sim
v2d_lin, 2026-12-20).

Wider tails bring their gate voltage closer to the pair's sources. At ff_hot the pair copies
then leave saturation and the diode's drain sits about 170 mV below the tails' sources. The
tails have ample headroom at that corner, so only their output conductance is left, and the
vernier's replica pair in vdl_bias uses the same sizes so that the replica tracks it.

With the final sizes (and the 80 kohm resistor) the edge lead moved by 7.1 ps at ss_cold and
7.6 ps at tt for ±30 mV of input common mode, against 24.2 ps and 5.9 ps before. At ff_hot it
moved by 16.2 ps against 4.0 ps before (signoff sim v2d_lin, 2026-12-20): there the tail
reference sits far below the tails' VDS, so the tails' output conductance follows the common
mode again. Still open: the pair copies must stay saturated at ff_hot, for example with
their drains on a node above the tails' gate rather than on it.

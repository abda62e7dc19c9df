# dcmp: decision offset of a third to a half of the vernier step

The edge lead at which a delay comparator inside the line changes its decision
(benches/dcmp_offset.sp) came out with a sigma of 3.2, 5.9 and 2.2 ps at tt, ss_cold and ff_hot
over 30 fixed-seed samples, and a mean of 1.1 to 1.4 ps in favour of DN (schematic, `signoff sim`,
2026-12-20). Against the nominal steps of 8.0, 9.9 and 6.0 ps that is 0.40, 0.60 and 0.37 of a
step, where the plan allows a sixth.

Single-bench ngspice runs at tt outside signoff, with the kit's mismatch switched off
(mm_ok=0) on every device but the group named, eight seeds each, gave a sigma of 3.1 ps with only
the comparator's four input inverter devices (W/L 0.5/0.13 and 0.3/0.13) mismatched, 2.5 ps with
the whole comparator, and 1.1 ps with the cells and the bias alone. The input inverters turn a
threshold error of about 15 mV (sigma of a 0.3/0.13 device) into a time error through the slope of
the line node, and the cross-coupled NOR latch adds little.

At ss_cold a close race resolves slowly. With DN ahead by 9 ps, X and Y both sat between 0.4 and
0.7 V for about 400 ps before Y won, and Q fell about 600 ps after the edges. The bench therefore
reads the decision on the latch nodes X and Y, 0.6 ns after the edges, rather than on Q. Three
ss_cold samples rerun with the latch nodes read 2.4 ns after the edges gave the same offsets
within one bisection step (0.4 ps). In the converter the last stage of the line has about 1 ns at ss_cold
between its edges and the FT capture, so the resolution time also wants a check on the whole line.

Still open. Input inverters at four times their area (1/0.26 and 0.6/0.26) give 2.1 ps at tt and
3.1 ps at ss_cold, and larger ones gain nothing, because their load flattens the edge they
compare (the mismatch document, under Sizing).

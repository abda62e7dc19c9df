# dcmp: the winning edge saw a heavier load

The first delay comparator was a pair of cross-coupled NAND gates driven straight from the
line nodes. The node whose edge arrived first also saw its NAND output fall through the
gate-drain capacitance, while the later edge met a latch that no longer switched. Each
comparator stage therefore slowed whichever line was leading by about 6 ps, so the step per
stage was 22 ps while UP led and 10 ps once DN led, and F at zero input came out at 19
instead of 24.

The comparator now takes both edges through its own input inverter and races them in a
cross-coupled NOR latch. Both inverters switch on every conversion, so each line node sees
the same load whatever the outcome. Lead stages carry copies of the two input inverters
as dummy loads, and the step per stage now agrees within 3 % between lead-stage and comparator
stages.

# dcmp: the comparator favoured the UP edge

With the parallel PRE reset in place, F at zero input read 25 at ss_cold although the edge lead
crossed zero between comparators 23 and 24 (schematic, stand-alone run of the v2d_lin line
deck, 2026-12-20). Comparator 24 still reported UP first with DN ahead by 5.2 ps, and only
comparator 25, with DN ahead by 16.8 ps, reported DN.

The cross-coupled NOR latch drove the output inverter from node Y alone. The extra gate load
slowed Y, so in a close race X won and the comparator reported A (UP).

A dummy inverter of the same size now loads node X. In the next run at ss_cold comparator 23
(UP ahead by 6.4 ps) and comparator 24 (DN ahead by 5.1 ps) both read correctly and F at zero
was 24.

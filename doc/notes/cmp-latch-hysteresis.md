# cmp: hysteresis from the SR latch load

In mismatch runs the binary search of cmp_offset stopped on earlier test points (offsets such as
-7.95, 11.92 and 15.92 mV), and with the input alternating +30, +11, -30, +11 mV one sample decided
the +11 mV conversions as the decision before them. The preamp output at the strobe had the same sign
both times, so the latch chose differently on the same input. The NAND SR latch loaded the two
sense-amplifier outputs with gates whose input capacitance depends on the held state, which favoured
the previous decision. Each sense-amplifier output now drives a small inverter, and a NOR SR latch
holds the decision; the alternating test then decides every +11 mV conversion alike. To stay within 40
transistors, the tap switch's PMOS takes PHS as its gate (low whenever PHR is high) in place of its own
inverter, and the pair-drain precharge devices were dropped (the cross-coupled NMOS precharge those
nodes).

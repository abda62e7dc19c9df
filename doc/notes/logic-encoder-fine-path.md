# Encoder: the fine path at 320 MHz

The first run of the timing logic and encoder through the stock flow at a
320 MHz CLK missed setup by 2.4 ns at the slow Liberty corner (1.08 V, 125 C).
The path ran from an FT input through the 48-input count of ones, the 10-bit
sum and the clamp into D, about 4.5 ns, against one period less the 1 ns input
delay. The first MODE = 1 decode captured FT at 12.5 ns, 15.6 ns after launch,
so FT was steady only 4.1 ns before the capture edge when the vernier takes its
slowest 11.5 ns (DR-7), too short even for a two-period path.

Fix: MODE = 1 captures FT one slot later, at 15.625 ns (18.75 ns after launch,
as at 20 MS/s), with PRE and the fall of LAUNCH moved to 17.1875 ns. FT is then steady 7.25 ns, more than two periods, before the
capture, and the constraints time the FT inputs as a two-period path with its
hold check at the capture edge. The routed block then met setup with 0.12 ns
to spare at the slow corner. The encoder itself is unchanged, so its count
needs no pipeline stage and D keeps its latency at 20 MS/s.

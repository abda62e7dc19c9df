# Timing logic dominates short transistor runs

The synthesised adc_timing (34 kit cells, 13 flip-flops) alone took 85 to 160 s
of one core for 110 ns at the typical corner with reltol 1e-4 and gear, about
40 to 75 s a conversion, while the rest of the converter was still being drawn.
Every flip-flop's internal nodes move on both clock edges, so the simulator
takes small steps throughout the conversion.

Fix: the ramp runs in four pieces side by side, each after one warm-up
conversion, and the start-up bench holds only the blocks that must start (the
phases, bias, sampling switch, subtractor and its V2D load). The CPU of a
whole conversion is recorded in the README.

The ramp and bins benches now run the timing logic in the co-simulation with the
encoder, ahead of the kit-cell phase line drivers, and only the start-up bench
keeps the synthesised netlist. The logic's share of the power comes from a short
run beside the ramp: the synthesised adc_timing on a supply of its own, driving
the phase line drivers, over two conversions. At tt it drew 76.9 µW from its
supply and CLK (schematic, `make`'s netlist of 20 December 2026, logic_deck run
outside signoff).

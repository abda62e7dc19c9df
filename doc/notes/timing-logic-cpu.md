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

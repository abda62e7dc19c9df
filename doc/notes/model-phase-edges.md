# Model took a sample before the first conversion

The first run of the model at the ideal die took a sample at time zero and
launched a race from it, so the testbench numbered every later sample one too
high. The timing logic's phases are unknown until the first CLK edge after
reset, and a change from unknown to 0 counts as a falling edge in Verilog, so
`@(negedge phe)` fired at once.

Fix: miyo_analog counts an edge of PHE, STB, EN, PRE or LAUNCH only when the
phase moves between 0 and 1. The launch that the timing logic makes before the
first sample still races (with the residue left at the subtractor's offset), and
the testbench tags it as sample 0 and writes no code for it.

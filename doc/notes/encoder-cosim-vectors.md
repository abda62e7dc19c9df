# Encoder co-simulation read wrong codes

The encoder in ngspice's d_cosim (Icarus) first gave 176 and 178 for an input
whose code is 118, and before that only unknown outputs.

Causes:
- A 59-bit input port reached the Verilog with its bits scrambled. Ports of up to
  32 bits arrive intact, so the wrapper now takes the pins as four inputs
  (control, CT, and FT in two halves of 24) and outputs of at most 32 bits.
- The bits of each port are listed most significant first in the XSPICE
  brackets, and every input port goes in the first bracket, every output port
  in the second.
- A node that never changes sends no event, so the Verilog saw it as unknown
  for the whole run (a comparator output that stays low, or a reset that starts
  low). The wrapper reads any pin that is not 1 as 0, and the benches start
  RST_N high for the first 0.5 ns so that its fall resets the logic.

Fix: the co-simulation wrapper (now tb/adc_logic_cosim.sv, which holds the timing
logic too) and the logic lines of benches/converter.py.
A run with fixed CT = 3 ones and FT = 30 ones now reads D = 118.

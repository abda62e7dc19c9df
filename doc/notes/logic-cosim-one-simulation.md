# Timing logic and encoder: one Icarus simulation a process

With the timing logic moved into d_cosim beside the encoder, each in its own
Icarus wrapper, the whole-converter deck printed "This VVP simulation has already
run and can not be reused" twice and ngspice stopped with a segmentation fault
right after the operating point (typical corner, 30 ns run).

Cause: Icarus runs one VVP simulation in a process, so a second d_cosim
instance of `ivlng` in the same ngspice cannot start.

Fix: one wrapper (tb/adc_logic_cosim.sv) holds both logic blocks, wired to each
other as on the chip (CAPC and CAPF go from the timing logic to the encoder
inside the co-simulation). Its ports stay at 32 bits or fewer, because wider
ports arrive scrambled (see the note on the encoder's co-simulation vectors).
The phases leave through a dac_bridge with 80 ps edges into the kit-cell line
drivers, which stay transistors.

# vdl: operating point failed on the whole line

With some stage sizes the operating point of the 72-stage line with its comparators failed
in ngspice: gmin stepping and source stepping both gave up, and the run stopped before the
transient. Nothing in the line is bistable at rest (both inputs low hold every latch node
high), so the failure is numerical, in the long chain of high-gain stages.

The bench decks add `.options rshunt=1e9`, a 1 Gohm shunt on every node. It draws at most
about 1 nA and moves no figure, and the operating point then converges by source stepping.
A whole-converter deck that contains the line may need the same option.

The line with the parallel PRE reset (V2D, 8 lead stages, 48 comparator stages) failed again
at ss_cold with PRE low at the operating point, even with the shunt and KLU: gmin and source
stepping gave up with a singular matrix after about four minutes. With PRE high at the
operating point the same deck converged in 20 s, because PRE holds every stage output low and
the stages no longer depend on one another. Decks that contain the line start with PRE high,
and also keep the shunt and KLU. Starting from zero with `uic` and `.ic` levels instead is not
usable: the devices' internal nodes start at zero, and the bias took over 50 ns to recover.

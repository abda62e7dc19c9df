# vdl: operating point failed on the whole line

With some stage sizes the operating point of the 72-stage line with its comparators failed
in ngspice: gmin stepping and source stepping both gave up, and the run stopped before the
transient. Nothing in the line is bistable at rest (both inputs low hold every latch node
high), so the failure is numerical, in the long chain of high-gain stages.

The bench decks add `.options rshunt=1e9`, a 1 Gohm shunt on every node. It draws at most
about 1 nA and moves no figure, and the operating point then converges by source stepping.
A whole-converter deck that contains the line may need the same option.

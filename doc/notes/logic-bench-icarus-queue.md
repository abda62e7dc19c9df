# Logic bench: Icarus crashed on a queue in a task

The first logic bench compiled without a message, and `vvp` then stopped with
a segmentation fault before the first time step (Icarus 13). Taking the bench
apart showed the cause in the sweep task: a queue of integers declared in an
automatic task and shuffled by swapping its elements. The crash came even
though the task was never called.

Fix: the sweep keeps its order in a fixed array of 262 entries. Icarus also
rejects associative arrays indexed by an integer in a module, so the samples
and DV counts of each conversion sit in fixed arrays of 4,096, and the bench
stops with an error past that many conversions without a reset.

# opamp_lg: stale copies of CMC's gates, and a failed first step

The common-mode ac run of opamp_lg breaks the loop at CMC and puts copies of the gates on CMC
(the op-amp's M11, M16 and M17) on the far side of the break. When the second stage was widened
(sinks 16 to 24 um), the copies kept the old size, so the common-mode margin was read with too
little load: 67.7 deg at ff_hot against 68.8 deg with matching copies (design runs of 2026-12-22).
The copies now match, and tests/test_opamp_lg_copies.py fails when they differ from
xschem/opamp.sch.

With the transient's print step raised to 100 ps to save CPU, its first step failed at VBN at
ff, 1.08 V, -40 C with typical resistors and capacitors ('timestep too small' at 1 ps). The print
step sets the first step; it is 20 ps again, with a maximum step of 100 ps, which keeps the CPU
saving and reads the margins within 0.003 deg of the 20 ps run.

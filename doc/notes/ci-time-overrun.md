# CI: the converter's configuration outran its time limits

The clean-clone CI run of commit 22a71b3 added the model bench at three corners, the longer
start-up run, v2d_lin's search and sweep at the subtractor's common mode, and longer vernier decks
to the converter's configuration, and ran the V2D's configuration beside it. About 30 simulations
shared the 8 cores, so each got about a third of a core. The typical ramp reached its 88-minute
limit and start-up its 60-minute limit at every corner, and the converter's configuration was
still running after 130 minutes, past the 120-minute cut of CI.

The load was cut and the limits widened in the commits after it. v2d_lin runs its linearity alone
in CI, and its gain sweep over the trim range moved to `make v2d-gain`. The model's circuit fault
reruns a flash-only bench instead of the whole model bench. The vernier decks keep their short
runs. The bins conversions run in four pieces, and their row sits beside its bench so that they
start with the other long runs. The V2D's configuration runs at a lower priority. The ramp,
start-up and bins limits are 105, 110 and 95 minutes. Each change was run on its own bench.

Timed since on clean clones: the CI run of commit 833da4a took 104 minutes and 768 core-minutes,
that of e2757f4, with opamp_lg's transient at a 100 ps step, 99 minutes and 721
core-minutes, and that of c6ed4df 93 minutes and 688 core-minutes. Both ended inside the 120-minute cut and past the 90-minute rule (signoff/pending,
ci-cpu). In the run of e2757f4 the typical ramp's eight pieces took about 230 core-minutes, the
bins pieces started 75 minutes in and ended the run, and the V2D's configuration, at the lower
priority, got so little CPU that v2d_lin's subtractor run passed its 1800 s wall-clock limit at
every corner and gave no figure there. That limit is by seconds; a limit by count is the fix.

# Whole converter: no operating point, then a slow start

The first whole-converter run spent six minutes in gmin and source stepping and
stopped with "Transient op failed, timestep too small". Sampling-cap plates and
the subtractor's summing nodes float at DC, and the SR and race latches are
bistable.

- With `rshunt=1e12` alone the operating point still failed.
- Skipping it (`uic` with the supply ramped from 0) ran, but the bias mirrors
  charged their decoupling caps from 10 uA for hundreds of ns, the vernier lines
  never switched, and the subtractor's common mode sat at 0.36 V.
- With `rshunt=1e12`, the default reltol of 1e-3 and the KLU solver, dynamic gmin
  stepping converges in about a minute.

The operating point then leaves the subtractor's outputs at the rail, because
CMC has no DC path, and the switched-capacitor loop takes about five conversions
to pull them back. The runs now start CMC with `.ic` a few mV above VBN, where
the loop holds it. VBN comes from an operating point of the bias block alone at
the same corner.

A fixed 20 ps maximum step (the transient's print step) made the simulator creep
through the quiet parts of each conversion. With a 500 ps print step the steps
still shrink at every edge, and a conversion takes about 100 s of one core at the
typical corner instead of about 450 s.

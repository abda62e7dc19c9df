# startup: the supply-ramp run stopped at tt

In the sign-off run of 2026-12-20 the start-up bench stopped at 391.8 ns at tt with "timestep
too small" on a node inside the synthesised timing logic (xphases.xtiming.n_reset_rise, a
nor2b input), after the V2D was widened and given its PRE input. The same run at ss_cold and
ff_hot finished. The bench ran at reltol 1e-3 with KLU and a free step of up to 500 ps; the
same deck without KLU stopped at the same instant, so the solver was not the cause. The node
that collapsed was not traced further.

Fix: the transient's maximum step is 100 ps, so the simulator never crosses a logic edge of
the kit cells in one large step. At tt the run finished with ready_ns = 301 (signoff sim
startup, tt, 2026-12-20).

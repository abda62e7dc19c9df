# cmp_offset: operating point did not converge

The first deck's operating point failed (gmin and source stepping) and ngspice fell back to a
transient start. At t = 0 every switch around the sampling capacitors is open, so their plates and the
preamp gates have no DC path. The deck now sets rshunt = 1e12, which gives each node a path without
moving any node measurably, and the operating point converges at every corner.

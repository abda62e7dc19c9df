# Model blocks: a threshold outside its bracket at ss_cold

The flash deck converts two inputs around each tap and finds each threshold where the comparator's
decision changes, interpolated on the preamp output. With inputs 5 mV either side of the tap, the
comparator at T14 decided 0 at both inputs at ss_cold: its preamp output was only +1.4 mV at 0.905 V,
and the latch needs a little more. Its threshold sits about 5 mV above the tap there.

The inputs now lie 10 mV either side of each tap. The preamp stays linear over that span (about
6 mV of output a millivolt of input at ss_cold, clamped near 650 mV), so the interpolation holds.

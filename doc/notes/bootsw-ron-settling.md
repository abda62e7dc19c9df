# bootsw: on-resistance read before the track had settled

The bootsw_stress bench read the on-resistance from the drop across the switch 3.8 ns and 8.8 ns
into each track, with the test current on between them. At ss_cold the switch conducts only
about 2.5 ns into the track, because PHB falls slowly (M13 is weak on purpose) and M3 holds the
bottom plate until then. The 0.1 V input step was still 15 to 20 mV from settled at 3.8 ns, and
the bench subtracted that tail from the loaded drop. It printed 142 ohm at ss_cold where the
switch had 267 ohm at VIN 1.0 V, and 289 ohm at ss_cold_rcfast where it had 317 ohm.

Fix: the test current now starts 6 ns into the track and the drop is read at 5.9 and 9.3 ns,
when the step has settled to a fraction of a mV at every corner. With the corrected reading the
internal rail VDDL alone raised Ron at ss_cold from 267 to 283 ohm. A 12 um square boot capacitor
brought it to 249 ohm, and the 13 um square one that the zero-residue offset asked for brings it
to about 225 ohm (schematic). The larger capacitor raises the stress on M9 at ss_cold to about
1.23 V, because the gate rises while the slow PHB still holds X low through M10.

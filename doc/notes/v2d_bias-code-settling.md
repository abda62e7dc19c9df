# v2d_bias: delay gain jumped at the major code changes

The first trim search stepped the code between consecutive launches, 6 to 8 ns apart, and
read a delay gain that fell at codes 4, 8 and 16 although the static output current of
v2d_bias was exactly linear in the code (23.6 to 17.8 uA in 31 equal steps). The long unit
devices hang about 400 fF of gate on the mirror node, which the 4/1 diode settles with a time
constant of several ns, and every switched unit moves its channel charge onto that node.

TRIM is static in use, so the bench now gives each code two settling launches before the
measured ones, and each sweep three. That is still too short: with units of L = 8 um the
gain at code 16 reads 8 % high and the sweep at code 31 (after all five bits toggle) is off
by up to 3 LSB, while the static current stays linear at 0.129 uA a code. The fix still to
be made is in the cell: steer each unit between IBT and a dump node so that its drain and
channel charge never change, or cut the unit gate area.

The bench has since moved to one run per code, each from its own operating point, so the
figures no longer depend on the previous code. The cell still switches its units in series,
and the kick on the mirror node is described in the note on the trim range.

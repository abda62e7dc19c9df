# Model blocks: the subtractor's gain before its common mode settled

The model's residue deck ran six conversions from an operating point, and read the subtractor's gain
from residues of +50 and -50 mV in the third and fourth. At tt it gave 1.994 against 1.998 from the
settling bench's eight conversions, but at ss_cold it gave 2.365, with 2.8 mV of output offset. The
output common mode was still moving by about 9 mV a conversion at tt, and the common-mode loop had
not reached its working point at ss_cold. A model built on that gain trimmed its specification die at
code 4 at ss_cold and its full-range ramp no longer reached the end codes.

The deck now starts the common-mode loop where it settles, as the converter benches do: CMC, the
outputs and the summing nodes from the subtractor's own levels run at the corner. At ss_cold the gain
is 2.031 and the offset at zero residue 1.4 mV. The same levels give the V2D decks their input common
mode (605 mV at ss_cold, 618 mV at tt) and the noise deck its CMC level.

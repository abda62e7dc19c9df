# Model blocks: the sample read on the PHE edge

The flash deck first read the sampled node VS where PHE crosses half the supply on its fall, and gave
a sample offset of -11.2 mV at tt against a gain of 1.0002. On that edge the preamp-side switches of
the seven comparators open, and their charge kicks VS by 5 to 80 mV for a few hundred picoseconds.
The charge held on the sampling capacitors is the one before the edge, since the preamp side opens
first.

VS is now read 100 ps before PHE crosses half the supply. The sample offset at tt is 0.07 mV and the
gain 0.9997, VS within 0.2 mV of VIN at every input.

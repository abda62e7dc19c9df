# cmp: offset from VCMC recovery

With the hysteresis removed, the comparator showed +2.4 mV of systematic offset at ff_hot in
cmp_offset (0.03 mV at tt and ss_cold). The preamp-side switches dump their channel charge into VCMC
when PHE opens. The sampled plate then moves to VREF, but the reference plate stays on VCMC, so
whatever part of that kick has not decayed by the strobe 6 ns later appears as offset. The bench
makes VCMC as the bias block does (a 2.6 kohm divider with 1.35 pF); with eight times the decoupling
the offset fell to 1.0 mV. Letting the reference plate float after sampling was tried and made things
far worse (+26 to +32 mV), because the reference-side gate then had almost no capacitance of its own.
VCMC needs to recover to about 0.2 mV within 6 ns of the end of PHE, with all seven comparators on it.

# cmp: random offset divided by the input coupling

With 30 mismatch samples at tt the comparators read an offset sigma of 4.98 to 5.89 mV, and the
mean plus or minus 3 sigma reached -18.98 mV at T8 and -19.00 mV at T14 against the 19 mV budget.
From the kit's mismatch figure the preamp pair (16 um by 0.5 um) accounts for about 2 mV, so the
input pair was not the main term.

The preamp sees the input through Cc, and its gate node carries about as much capacitance of its
own as Cc did (the pair's gates, the PHE switches, wire). Every offset of the preamp and the latch
is therefore divided by about 0.5 when it is referred back to VS. A wider input pair would add
gate capacitance and lower that ratio again.

Cc is now 200 fF (11.5 um square, was 8.1 um), and the ratio is about 0.7. The VS and tap switches
and the reference-side copy are twice as wide, so the plate still settles with a time constant near
1 ns, and the bottom-plate parasitic estimates are doubled. The VS load in the cmp_offset and
bootsw_stress benches grows with it (six and seven Cc).

The new figures (schematic, `signoff sim` of cmp_offset, 30 samples, 2026-12-20):

| corner | T2 sigma (mV) | T8 sigma (mV) | T14 sigma (mV) | worst mean +- 3 sigma (mV) |
|---|---|---|---|---|
| tt | 3.37 | 4.32 | 4.20 | -14.08 (T8) |

The means are -1.6, -1.1 and -1.3 mV. The 30-sample runs at ss_cold and ff_hot are still to be made.

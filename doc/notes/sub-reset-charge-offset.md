# Subtractor: offset from the reset switch charge

After the divider reset, both residue signs read 2 to 3 mV low at ff_hot
(0.5 mV at tt, none at ss_cold). The shift had the same sign for both
residues and with VIN at the tap, so it was an offset. Exchanging the two
sides of the bench flipped it, so the op-amp was not the cause.

When PHE falls, the channel charge of the reset switches splits between
the summing node and the driven side. Cs+ sees VS through the bootstrapped
switch and the 50 Ω source. Cs- saw VSS directly. So the split differed
between the two sides, most at ff_hot where the switches carry the most
charge. Cs- now reaches VSS through an rppd of about 150 Ω. The offset is
below 0.7 mV at every corner. With 300 Ω it was +2 mV at ff_hot.

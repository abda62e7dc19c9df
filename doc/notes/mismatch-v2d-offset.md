# v2d: offset of several fine LSB under mismatch

The lead of UP over DN at zero differential input, referred to the input through the V2D's own
delay gain (benches/v2d_offset.sp, trim code 16), came out with a sigma of 7.5, 8.4 and 6.5 fine
LSB at tt, ss_cold and ff_hot over 30 fixed-seed samples (56, 81 and 39 ps of lead), against the
0.64 LSB (2 mV at the input) that the correction budget gives the residue path (schematic,
`signoff sim`, 2026-12-20). A sigma of 7.5 LSB is 23 mV at the input, about the whole +-25 mV that
digital correction absorbs. The mean stays within 0.16 LSB of zero, so the circuit is
symmetric and the spread is random.

Single-bench ngspice runs at tt outside signoff, with the kit's mismatch switched off
(mm_ok=0) on every device but the group named, eight seeds each, gave these rms leads:

| devices with mismatch | rms lead at zero input |
|---|---|
| the two line diodes XMBP and XMBN (W/L 0.4/0.5) | 53 ps |
| the six load and mirror devices, diodes included | 48 ps |
| the input pair, its tails, the tail reference and the resistor | 8 ps |
| the two lines (vdl_cell and dcmp) | 10 ps |

The diodes that turn the mirrored pair currents into the line gate voltages set almost the whole
offset: each has a sigma(Vt) of about 8.7 mV, worth 10 to 15 % of a line's current, against the
+-18 % that the full residue swing makes. The pair alone (8 ps, about 1 LSB) is also above the
budget. Still open. Line diodes of four 0.4/0.5 fingers at four times the current give 4.0 LSB on the
schematic and 4.2 LSB extracted at tt (the mismatch document, under Sizing).

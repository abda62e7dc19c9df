# layout: rule failures in the compact stage cells

The first drawing of vdl_path and dcmp_half from diffusion, poly and contacts failed these rules
in Magic's deck and the kit's KLayout deck.

| rule | cause | fix |
|---|---|---|
| Act.c | where the starve device (W 1 um) hands over to the switch (W 0.5 um) on one diffusion, the wide part ended 0.17 um past the starve gate | the bare diffusion between the two gates is 0.3 um long, so the wide part runs 0.23 um past the gate and narrows 0.07 um before the switch |
| pSD.j, pSD.i | the NMOS and PMOS strips stood 0.30 um from the taps; the rule with the implant's enclosure asks 0.33 um | the gap moved up by 0.05 um and the cell grew to 4.5 um |
| Cnt.b | the tap contacts of two rows that share a rail were 0.14 um apart | the tap contacts sit 0.09 um in from the cell edge |
| M1.b | the poly contact of the output inverter, centred on its gate, came 0.05 um from the output column | the contact sits to the left of the gate, on a pad of poly |
| V1.c, M1.d | a via on a poly contact alone had 0.2 x 0.3 um of Metal1, under the 0.09 um2 minimum and without the 0.005 um enclosure | such vias get a 0.3 x 0.31 um pad |
| M2.b | the latch node's via pad and the precharge line met corner to corner at 0.16 um | the latch node's pads lie along its wire, and the precharge gate leaves in Metal3 |

After these fixes both decks report no violation.

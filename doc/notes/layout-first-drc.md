# layout: three rule failures in the first V2D layout

The first GDS from layout/v2d.tcl failed three rules of the kit's KLayout deck.

| rule | count | cause | fix |
|---|---|---|---|
| NW.e | 6 | the tap strip under VDD ran to the cell edge, so at both ends of the row the NWell enclosed it by nothing | the tap strips stop 0.3 um inside each cell |
| M1.d | 82 | the PCell gives a via on a narrow contact only 0.3 x 0.21 um of Metal1, under the 0.09 um2 minimum | every signal contact gets 0.4 um of Metal1, drawn away from its gate |
| Act.b | 1 | a mirrored device (gate column on its right) that followed an unmirrored one put two diffusions 0.2 um apart | a mirrored device after a contact column gets one spare slot |

After these fixes the deck reports no violation.

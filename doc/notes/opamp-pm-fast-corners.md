# Op-amp: phase margin below 55 deg with fast devices at 1.32 V

Measured by double injection at the op-amp's input pins, the subtractor's amplify loop read
54.64 deg at ff_hot (coarse code 4) and 51.82 deg at ff, 1.32 V, -40 C with the best-case
resistors and capacitors of the ff_hot corner. With typical resistors and capacitors the same
crossing read 54.43 deg. These are design runs of opamp_lg as committed in da07136, on the
op-amp of commit 3cdb111 (schematic, `signoff sim` on 2026-12-21).

The bench before da07136 had read 55.7 deg at ff_hot and passed. It drove the op-amp's inputs
through 1 F and read the return at the summing nodes, which dummy gates loaded in place of the
input pair, and the dummies do not load those nodes as the pair does. It also ran the three
sign-off corners alone, so the fast, cold, high-supply crossing was never simulated. Voltage
injection alone, without the dummies, reads 3.1 to 3.6 deg high.

## Cause

The unity-gain frequency goes as the input pair's gm over the Miller capacitor CC (97 fF), and
fast devices at 1.32 V, hot or cold, raise it to 100 to 147 MHz against 108 MHz at tt. The output
pole, gm2 of the second stage over Cf, the CMFB capacitors and the V2D's gates, does not rise as
much, so the margin falls. The nulling resistor (0.84 kohm) sat close to 1/gm2 (1 mS at 80 uA a
side) and added little phase lead.

## Attempts

Hand runs of the deck at the worst point (ff, 1.32 V, -40 C, best-case R and C, code 4), and for
the variants that reached 55 deg, the whole converter's bin 7 at tt (piece 3 of the bins
conversions, trim 16). That bin's decision sits close to a code edge: with the first op-amp its
located fine position is 26.141 against an edge at about 26.145, and it reads code 241.

| change | phase margin (deg) | unity-gain frequency (MHz) | bin 7, fine position and code |
|---|---|---|---|
| none: CC 8 x 8 um (97 fF), RZ 3 um, second stage 80 uA | 51.8 | 146.7 | 26.141, 241 |
| RZ 4 um | 52.5 | 147.0 | not run |
| RZ 5 um | 53.1 | 147.5 | not run |
| CC 9 x 9 um (123 fF) | 58.2 | 127.1 | 26.156, 242 |
| CC 9 x 9 um, RZ 4 um | 59.0 | 127.4 | not run |
| CC 9 x 9 um, RZ 2 um | not recorded | not recorded | 26.155, 242 |
| CC 9 x 9 um, RZ 5 um | not recorded | not recorded | 26.158, 242 |
| CC 8.7 x 8.7 um, RZ 4 um | not recorded | not recorded | 26.152, 242 |
| CC 8.5 x 8.5 um, RZ 4 and 5 um | not recorded | not recorded | 26.149 and 26.150, 242 |
| CC 10 x 10 um (150 fF) | 63.6 | 109.7 | not run |
| second stage x 1.25 (100 uA) | 55.7 | 146.6 | 26.139, 241 |
| second stage x 1.25, CC 8.5 x 8.5 um | 59.0 | 136 | 26.147, 242 |
| second stage x 1.5 (120 uA) | 58.7 | 145 | 26.140, 241 |

A longer nulling resistor gains about 0.7 deg a micrometre and was not enough. A larger CC was
committed first (833da4a) and met the margin, but its clean-clone CI run read coarse_bins_tt at
2 LSB against at most 1: a larger CC slows the op-amp's recovery from the kick of PRE before
LAUNCH, so bin 7's residue at launch read 7.635 mV instead of 7.541 mV and its code moved from
241 to 242. Each CC above 97 fF that was tried (8.5 to 9 um squares) moved it.

## Fix

The second stage is 1.5 times as wide (M14 and M15 60 um in 12 fingers, the sinks M16 to M19
24 um in 12 fingers), so it carries 120 uA a side at the same current density and gm2 is about
1.5 mS. The output pole rises with gm2 while the unity-gain frequency stays, CC stays 97 fF, and
RZ (0.84 kohm) now sits above 1/gm2 (0.67 kohm), which puts its zero in the left half-plane. Bin
7's residue at launch reads 7.522 mV (fine position 26.140, code 241). The supply current rises
by about 80 uA, about 0.1 mW at 1.2 V.

Design runs of 2026-12-22 (schematic, `signoff sim`): the amplify loop reads 61.2, 63.5 and
66.2 deg at ff_hot, tt and ss_cold and at least 58.7 deg over their twelve supply and temperature
crossings (worst at ff, 1.32 V, -40 C); the common-mode loop reads at least 66.8 deg over the same
fifteen points, with the bench's copies of CMC's gates (M16 and M17) widened with them. The subtractor's error 15 ns after the DAC switches at ss_cold is 0.051 mV against
1.5 mV, and its output at zero residue 0.22 to 2.65 mV against 3 mV. The crossed corners are in
doc/crossed-corners.md.

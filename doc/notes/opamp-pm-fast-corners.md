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

The cause is the size of the Miller capacitors (97 fF each). The unity-gain frequency goes as
the input pair's gm over CC, and fast devices at 1.32 V, hot or cold, raise it to 100 to 147 MHz
against 108 MHz at tt. The second stage's output pole, set by Cf, the CMFB capacitors and the
V2D's gates, does not rise as much, so the margin falls. The nulling resistor (0.84 kohm) sits
close to 1/gm2 and adds little phase lead.

The table gives hand runs of the deck at the worst point (ff, 1.32 V, -40 C, best-case R and C,
code 4):

| CC (each) | RZ (rppd, 1 um wide) | phase margin (deg) | unity-gain frequency (MHz) |
|---|---|---|---|
| 8 x 8 um, 97 fF | 3 um | 51.8 | 146.7 |
| 8 x 8 um | 4 um | 52.5 | 147.0 |
| 8 x 8 um | 5 um | 53.1 | 147.5 |
| 9 x 9 um, 123 fF | 3 um | 58.2 | 127.1 |
| 9 x 9 um | 4 um | 59.0 | 127.4 |
| 10 x 10 um, 150 fF | 3 um | 63.6 | 109.7 |

A longer nulling resistor gains about 0.7 deg a micrometre and was not enough. The fix is CC of
9 x 9 um (123 fF), with RZ unchanged. The bias currents do not change, so neither does the power.

After the fix the amplify loop reads at least 58.2 deg at the sign-off corners and their
twelve crossings (worst at ff, 1.32 V, -40 C), and at least 59.6 deg at the crossed corners
(doc/crossed-corners.md). The common-mode loop's worst margin over the same points rises from
56.6 to 63.2 deg. The subtractor's error 15 ns after the DAC switches at ss_cold grows from
0.018 to 0.041 mV, against 1.5 mV. These are design runs of 2026-12-21.

# Model: the specification's die misses 44 dB at ss_cold

The model's SNDR row takes the corner's delay gain, vernier step and V2D nonlinearity, with one
fixed-seed draw of every coarse and delay comparator offset and the noise estimates from .noise,
trimmed by the model's own search. From the block runs at ss_cold (model bench during design, on
the working tree of commit d73cda1 with the bench added) it reads 42.7 dB, and 44.3 dB at tt.

`scripts/model_budget.py` takes one error source out at a time from the same statistics and trims
and converts again:

| die at ss_cold | trim code | SNDR (dB) |
|---|---|---|
| as measured | 16 | 42.7 |
| no V2D jitter (3.8 ps rms estimate) | 16 | 43.6 |
| no delay comparator offset spread (6.7 ps sigma) | 17 | 45.6 |
| no coarse comparator offset spread | 16 | 42.7 |
| no sampling or residue noise | 16 | 42.7 |
| neither V2D jitter nor delay comparator spread | 17 | 48.3 |
| delay comparators at 4 x input area (3.13 ps sigma, the recorded sizing attempt) | 16 | 43.9 |

The coarse comparators and the residue path cost nothing, because the redundancy absorbs the
first and the second is far below an LSB. The fine converter sets the figure: the delay
comparators' offset spread (0.58 of an 11.5 ps step) and the V2D's jitter estimate (0.33 of a
step, against the 0.15 LSB that the plan gives the V2D and the vernier together). The sizing
attempt already recorded for the delay comparator (doc/mismatch.md, Sizing) brings it to 43.9 dB,
so neither source alone closes the row. The rebuilt fine converter, with a larger step and its
split and device areas set for mismatch, is the fix; the row stays open until it lands.

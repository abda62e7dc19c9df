# Model: the specification's die misses 44 dB at ss_cold

The model's SNDR row takes the corner's delay gain, vernier step and V2D nonlinearity, with one
fixed-seed draw of every coarse and delay comparator offset and the noise estimates from .noise,
trimmed by the model's own search. In the clean-clone sign-off run of commit 22a71b3 it read
44.7 dB at tt, 43.0 dB at ss_cold and 45.7 dB at ff_hot.

`scripts/model_budget.py` takes one error source out at a time from that run's ss_cold statistics
(build/signoff/adc/spec/model/ss_cold/model_stats.json) and trims and converts again:

| die at ss_cold | trim code | SNDR (dB) |
|---|---|---|
| as measured | 16 | 43.00 |
| no V2D jitter (3.8 ps rms estimate) | 16 | 44.29 |
| no delay comparator offset spread (5.7 ps sigma) | 17 | 45.60 |
| no coarse comparator offset spread | 16 | 43.04 |
| no sampling or residue noise | 16 | 43.08 |
| neither V2D jitter nor delay comparator spread | 17 | 48.26 |
| delay comparators at 4 x input area (3.13 ps sigma, the sizing attempt recorded in doc/mismatch.md) | 17 | 44.55 |

The coarse comparators and the residue path cost almost nothing, because the redundancy absorbs
the first and the second is far below an LSB. The fine converter sets the figure: the delay
comparators' offset spread (half of an 11.5 ps step) and the V2D's jitter estimate (a third of a
step, against the 0.15 LSB that the plan gives the V2D and the vernier together). The recorded
4 x sizing of the delay comparator's input inverters would bring the row to 44.6 dB, but it was
not kept because it slows the stages 14 % and no longer fits the stage pitch; the rebuilt fine
converter, with a larger step and its devices sized for mismatch, is where the row closes. It
stays open until then.

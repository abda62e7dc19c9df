# Crossed corners: flash and residue blocks

The sign-off corners pair slow transistors with the cold, low supply and the worst-case resistors and
capacitors, and fast transistors with the hot, high supply and the best-case ones. The crossed corners
below break those pairings: the mixed processes sf and fs, each extreme process at the other supply,
and the resistor and capacitor corners set against the transistors and the temperature. They are run
by hand, outside CI, from benches/crossed/crossed.toml, one bench and corner at a time, for example:

```
signoff sim benches/crossed/crossed.toml bootsw_stress --corner ss_cold_high -j 1 --out RUN_FOLDER
```

## Corners

| corner | process | VDD (V) | T (C) | res, cap |
|---|---|---|---|---|
| sf | sf | 1.2 | 27 | typical |
| fs | fs | 1.2 | 27 | typical |
| ff_hot_low | ff | 1.08 | 105 | bcs |
| ss_cold_high | ss | 1.32 | -40 | wcs |
| ss_cold_rcfast | ss | 1.08 | -40 | bcs |
| ff_hot_rcslow | ff | 1.32 | 105 | wcs |
| tt_cold_rcfast | tt | 1.2 | -40 | bcs |
| tt_hot_rcslow | tt | 1.2 | 105 | wcs |

## Results

Every figure is from the schematic (estimated wire loads), simulated with `signoff sim` on the
configuration above on 2026-12-20. The limits are those of the sign-off rows: stress at most 1.32 V,
switch resistance at most 1 kohm, and the sampling switch at most 300 ohm (the plan's budget).
The comparator offsets are mismatch-free, so they show the systematic part (budget 4 mV).

| bench | corner | figures | met |
|---|---|---|---|
| bootsw_stress | sf | stress 1.206 V, Ron 128 to 201 ohm | yes |
| bootsw_stress | fs | stress 1.207 V, Ron 121 to 183 ohm | yes |
| bootsw_stress | ff_hot_low | stress 1.105 V, Ron 164 to 262 ohm | yes |
| bootsw_stress | ss_cold_high | stress 1.327 V, Ron 99 to 150 ohm | no, 7 mV over |
| bootsw_stress | ss_cold_rcfast | stress 1.143 V, Ron 162 to 289 ohm | yes |
| bootsw_stress | ff_hot_rcslow | stress 1.325 V, Ron 119 to 171 ohm | no, 5 mV over |
| bootsw_stress | tt_cold_rcfast | stress 1.208 V, Ron 114 to 192 ohm | yes |
| bootsw_stress | tt_hot_rcslow | stress 1.206 V, Ron 146 to 201 ohm | yes |
| dac_sel_sweep | sf | largest switch 573 ohm (T1) | yes |
| dac_sel_sweep | fs | largest switch 566 ohm (T13) | yes |
| dac_sel_sweep | ff_hot_low | largest switch 828 ohm (T1) | yes |
| dac_sel_sweep | ss_cold_high | largest switch 733 ohm (T11) | yes |
| dac_sel_sweep | ss_cold_rcfast | largest switch 621 ohm (T9) | yes |
| dac_sel_sweep | ff_hot_rcslow | largest switch 625 ohm (T1) | yes |
| dac_sel_sweep | tt_cold_rcfast | largest switch 489 ohm (T13) | yes |
| dac_sel_sweep | tt_hot_rcslow | largest switch 756 ohm (T1) | yes |
| cmp_offset | sf | T2 -2.23, T8 -0.66, T14 -0.39 mV | yes |
| cmp_offset | fs | T2 -2.23, T8 -1.09, T14 -0.27 mV | yes |
| cmp_offset | ff_hot_low | T2 -2.25, T8 -0.72, T14 -0.69 mV | yes |
| cmp_offset | ss_cold_high | T2 -2.05, T8 0.03, T14 -0.14 mV | yes |
| cmp_offset | ss_cold_rcfast | T2 -1.93, T8 0.03, T14 2.55 mV | yes |
| cmp_offset | ff_hot_rcslow | T2 -2.01, T8 -0.97, T14 -0.68 mV | yes |
| cmp_offset | tt_cold_rcfast | T2 -2.68, T8 -1.16, T14 -0.26 mV | yes |
| cmp_offset | tt_hot_rcslow | T2 -2.00, T8 -0.72, T14 -0.43 mV | yes |

The sampling switch exceeds 1.32 V by a few mV wherever the supply is 1.32 V, as at ff_hot (see the
note on the switch's edge overshoot); the other corners keep more than 0.1 V to spare. The DAC
switches are worst at the hot corners, where the mobility falls, and at the taps near the rails.

The residue benches (opamp_lg and sub_settle) have not been run at the crossed corners yet. Each
takes 5 to 15 minutes of one core a corner, and the V2D that loads them changed while these runs
were made.

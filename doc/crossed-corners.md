# Crossed corners: flash, residue and time blocks

The sign-off corners pair slow transistors with the cold, low supply and the worst-case resistors and
capacitors, and fast transistors with the hot, high supply and the best-case ones. The crossed corners
below break those pairings: the mixed processes sf and fs, each extreme process at the other supply,
and the resistor and capacitor corners set against the transistors and the temperature. Every block
bench of the flash, residue and time paths is run once at each of them, by hand and outside CI,
from benches/crossed/crossed.toml, one bench and corner at a time, for example:

```
signoff sim benches/crossed/crossed.toml bootsw_stress --corner ss_cold_high -j 1 --out RUN_FOLDER
```

The configuration names the same decks and commands as the sign-off parts and has no rows of its
own, so you judge each figure against the limit of its sign-off row in the tables below.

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
| ss_m40c_1v08, ss_m40c_1v32 | ss | 1.08, 1.32 | -40 | typical |
| ss_105c_1v08, ss_105c_1v32 | ss | 1.08, 1.32 | 105 | typical |
| ff_m40c_1v08, ff_m40c_1v32 | ff | 1.08, 1.32 | -40 | typical |
| ff_105c_1v08, ff_105c_1v32 | ff | 1.08, 1.32 | 105 | typical |

The last eight are the supply and temperature crossings of the slow and fast transistors with
typical resistors and capacitors. They are run for the op-amp loop and the subtractor only. In CI the row
opamp_pm_crossed runs the same crossings at each sign-off corner's process, with that corner's
resistors and capacitors.

## Results

Every figure is from the schematic (estimated wire loads, the V2D as its schematic), simulated with
`signoff sim` on the configuration above on 2026-12-20, except the op-amp loop's and the
subtractor's, which were simulated again on 2026-12-22 with the present op-amp (a second stage of
120 uA a side). The start-up figures were made with the earlier op-amp (80 uA a side). The sampling switch is the one with its own
internal rail (VDDL) and the 13 um square boot capacitor. The DAC switch figures were made earlier
the same day and do not depend on the sampling switch.

| bench | figure | limit (sign-off row) |
|---|---|---|
| bootsw_stress | largest terminal-pair voltage | at most 1.32 V (bootsw_stress) |
| bootsw_stress | on-resistance, VIN 0.2 to 1.0 V | at most 300 ohm (the architecture's budget, no row) |
| dac_sel_sweep | largest switch resistance | at most 1 kohm (dac_sel_ron) |
| cmp_offset | offset without mismatch | at most 4 mV systematic (budget, no row) |
| sub_settle | error 15 ns after the DAC switches | at most 1.5 mV (sub_settle_slow) |
| sub_settle | offset at zero residue | within 3 mV (sub_zero_offset) |
| opamp_lg | differential and common-mode phase margin | at least 55 deg (opamp_pm, opamp_cm_pm) |
| startup | supply ramp to a running converter | at most 1000 ns (startup) |
| v2d_lin | error from the best-fit line | at most 0.5 LSB (v2d_linearity) |
| v2d_lin | delay gain at trim code 16 | 0.9 to 1.1 (v2d_kd_ratio16) |
| v2d_lin | codes from the trim found to the nearer end | at least 1 (v2d_trim_margin) |

### Sampling switch

| corner | stress (V) | Ron (ohm) | met |
|---|---|---|---|
| sf | 1.184 | 117 to 170 | yes |
| fs | 1.186 | 111 to 155 | yes |
| ff_hot_low | 1.109 | 153 to 222 | yes |
| ss_cold_high | 1.302 | 90 to 127 | yes |
| ss_cold_rcfast | 1.149 | 146 to 253 | yes |
| ff_hot_rcslow | 1.299 | 117 to 152 | yes |
| tt_cold_rcfast | 1.186 | 105 to 160 | yes |
| tt_hot_rcslow | 1.183 | 134 to 184 | yes |

The two corners at 1.32 V come closest, because every pull-up works from VDDL, 2 % below the
supply, and the ringing at the phase edges uses most of that margin. The on-resistance is largest
where the supply is 1.08 V and the capacitors are at bcs, which gives the smallest boost.

### DAC switches

| corner | largest switch (ohm) | met |
|---|---|---|
| sf | 573 (T1) | yes |
| fs | 566 (T13) | yes |
| ff_hot_low | 828 (T1) | yes |
| ss_cold_high | 733 (T11) | yes |
| ss_cold_rcfast | 621 (T9) | yes |
| ff_hot_rcslow | 625 (T1) | yes |
| tt_cold_rcfast | 489 (T13) | yes |
| tt_hot_rcslow | 756 (T1) | yes |

The DAC switches are worst at the hot corners, where the mobility falls, and at the taps near the
rails.

### Coarse comparators

| corner | T2 (mV) | T8 (mV) | T14 (mV) | met |
|---|---|---|---|---|
| sf | -2.23 | -0.53 | -0.27 | yes |
| fs | -2.23 | -1.22 | -0.14 | yes |
| ff_hot_low | -2.44 | -0.47 | -0.56 | yes |
| ss_cold_high | -2.05 | 0.03 | 2.11 | yes |
| ss_cold_rcfast | -2.11 | 0.03 | 2.55 | yes |
| ff_hot_rcslow | -3.01 | -0.72 | -0.43 | yes |
| tt_cold_rcfast | -2.74 | 0.03 | 2.55 | yes |
| tt_hot_rcslow | -2.51 | -0.53 | -0.25 | yes |

The offsets are mismatch-free, so they show the systematic part only.

### Subtractor

| corner | error at 15 ns (mV) | offset at zero residue (mV) | met |
|---|---|---|---|
| sf | 0.055 | 0.230 | yes |
| fs | 0.009 | 0.240 | yes |
| ff_hot_low | 0.040 | 0.344 | yes |
| ss_cold_high | 0.029 | 0.391 | yes |
| ss_cold_rcfast | 0.031 | 0.609 | yes |
| ff_hot_rcslow | 0.053 | 0.689 | yes |
| tt_cold_rcfast | 0.016 | 0.199 | yes |
| tt_hot_rcslow | 0.085 | 0.531 | yes |
| ss_m40c_1v08 | 0.040 | 1.449 | yes |
| ss_m40c_1v32 | 0.024 | 0.422 | yes |
| ss_105c_1v08 | 0.122 | 2.256 | yes |
| ss_105c_1v32 | 0.087 | 0.584 | yes |
| ff_m40c_1v08 | 0.006 | -0.080 | yes |
| ff_m40c_1v32 | 0.012 | 1.058 | yes |
| ff_105c_1v08 | 0.062 | 0.481 | yes |
| ff_105c_1v32 | 0.031 | 0.674 | yes |

ss_cold_rcfast differs from ss_cold only in its resistors and capacitors and reads 0.61 mV at zero
residue, where ss_cold reads 2.65 mV (design run of the same day). The residue that the
subtractor's reset leaves behind therefore grows with the worst-case resistors and capacitors,
and no crossing comes near the row.

### Op-amp loop

The op-amp figures come from opamp_lg as it stands now (double injection at the op-amp's input
pins, the worse of coarse codes 3 and 4), on the schematic with the extracted V2D as its load,
simulated with `signoff sim` on 2026-12-22 with the 120 uA second stage.

| corner | phase margin (deg) | common-mode phase margin (deg) | met |
|---|---|---|---|
| sf | 63.8 | 68.6 | yes |
| fs | 63.0 | 70.7 | yes |
| ff_hot_low | 62.7 | 69.9 | yes |
| ss_cold_high | 64.2 | 66.8 | yes |
| ss_cold_rcfast | 61.8 | 66.4 | yes |
| ff_hot_rcslow | 65.7 | 71.3 | yes |
| tt_cold_rcfast | 60.3 | 69.2 | yes |
| tt_hot_rcslow | 66.5 | 70.5 | yes |
| ss_m40c_1v08 | 64.1 | 67.6 | yes |
| ss_m40c_1v32 | 62.0 | 65.5 | yes |
| ss_105c_1v08 | 65.7 | 67.3 | yes |
| ss_105c_1v32 | 64.4 | 65.9 | yes |
| ff_m40c_1v08 | 62.6 | 71.6 | yes |
| ff_m40c_1v32 | 61.3 | 70.1 | yes |
| ff_105c_1v08 | 64.8 | 71.1 | yes |
| ff_105c_1v32 | 63.6 | 70.0 | yes |

The margin is smallest where the devices are fast or cold and the capacitors are at bcs, which
raises the loop's unity-gain frequency (132 MHz at tt_cold_rcfast against 106 MHz at tt). With
the 80 uA second stage that came before, ff_m40c_1v32 read 54.4 deg and ff_m40c_1v08
55.6 deg (design note "Op-amp: phase margin below 55 deg with fast devices at 1.32 V").

### Start-up

| corner | ready (ns) | met |
|---|---|---|
| sf | 251 | yes |
| fs | 351 | yes |
| ff_hot_low | 351 | yes |
| ss_cold_high | 173 | yes |
| ss_cold_rcfast | 351 | yes |
| ff_hot_rcslow | 351 | yes |
| tt_cold_rcfast | 301 | yes |
| tt_hot_rcslow | 301 | yes |

Each part of start-up is read once a conversion, so the figures move in steps of 50 ns. The
phase sequence runs at 123 ns and the switch's boost settles at 173 ns at every crossing. The
subtractor's common mode settles last everywhere except at ss_cold_high, where it is ready at
151 ns.

### V2D

These runs take the drawn V2D's extraction (the configuration's [[cell]] entry) and
`benches/v2d_lin.py --linearity-only`, which runs the line, the codes its trim search asks for and
the sweep at the trim code. The first four corners ran with the ladder's end segments 0.47 um
shorter (a change that was then withdrawn), which moves the replica's taps by under 0.4 mV.

| corner | error from the line (LSB) | gain at code 16 | trim code | margin | step (ps) | met |
|---|---|---|---|---|---|---|
| sf | 0.315 | 0.966 | 19 | 12 | 9.17 | yes |
| fs | 0.228 | 0.991 | 17 | 14 | 10.30 | yes |
| ff_hot_low | 0.297 | 1.125 | 7 | 7 | 6.18 | no, gain at code 16 |
| ss_cold_high | 0.555 | 0.967 | 19 | 12 | 10.64 | no, linearity |
| ss_cold_rcfast | 0.865 | 1.018 | 15 | 15 | 13.33 | no, linearity |
| ff_hot_rcslow | 0.149 | 0.949 | 21 | 10 | 6.92 | yes |
| tt_cold_rcfast | 0.521 | 0.967 | 19 | 12 | 11.95 | no, linearity |
| tt_hot_rcslow | 0.197 | 0.982 | 18 | 13 | 7.34 | yes |

The linearity misses follow the temperature. Every cold corner reads 0.52 to 0.87 LSB, as ss_cold
does in sign-off, because the smooth cubic of the starved stages' 1/I law grows as the stage
current falls (design note "v2d: the wider pair made the sweep more curved"). It is worst at
ss_cold_rcfast, where the pair's degeneration resistors are at their smallest. At ff_hot_low the 1.08 V supply slows the vernier's
step to 6.2 ps while the V2D's gain holds, so the gain at code 16 reads 1.125, past the 0.9 to
1.1 of its row, and the trim search still converges at code 7 with 7 codes to spare. The trim
keeps at least 7 codes of margin everywhere.

## What failed

At the crossed corners the flash, residue and start-up blocks meet every row. The V2D misses its
linearity at the three cold crossings and its gain-at-code-16 row at ff_hot_low, for the reasons
above. These stay open in signoff/pending.

# Mismatch of the vernier, the delay comparators and the V2D

Three short decks put the kit's mismatch models on the fine converter. Each sample is one
fixed-seed draw of every device, and each row takes 30 samples at tt, ss_cold and ff_hot. Every
deck instances the real bias, ladder and vdl_bias blocks, so the starve currents come from the
replica pair as in the converter, and feeds its edges through 50 ohm with 100 ps edges.

| bench | what it instances | figures |
|---|---|---|
| vdl_mismatch | six vernier stages (vdl_stage, each with its delay comparator, wire and 10 fF of encoder input) | `delta_ps`, the step of one stage (slow less fast path delay); `delta_local_ps`, half the difference of two neighbouring steps, which has the spread of the part that changes from stage to stage; `delta_line_ps`, the mean step of four stages |
| dcmp_offset | three vernier stages, with the comparator under test in the middle one | `offset_ps`, the lead of UP over DN at the comparator's inputs at which its decision changes, found by a six-step bisection of the DN launch time |
| v2d_offset | the V2D at trim code 16 with v2d_bias, its residue through 1 kohm, and the first lead stage as its load | `offset_lsb`, the lead at zero input divided by the V2D's own gain at +50 mV (`kd_ps_per_mv`) and by 6.25 mV of residue |

Run a bench at one corner with, for example:

```
signoff sim signoff/adc.toml dcmp_offset --corner ss_cold -j 3 --out RUN_FOLDER
```

## Results

Every figure is from the schematic (wire estimates of vdl_stage, none in the V2D schematic),
simulated with `signoff sim` on 2026-12-20, 30 samples at each corner. The run folder column
names the `--out` folder of each run. Mismatch-free runs of the same vernier deck give nominal
steps of 8.0, 9.9 and 6.0 ps at tt, ss_cold and ff_hot.

| row | limit | tt | ss_cold | ff_hot | met |
|---|---|---|---|---|---|
| vdl_step_sigma | at most 0.5 ps | 9.61 ps | 14.33 ps | 6.41 ps | no |
| vdl_step_local_sigma | at most 0.5 ps | 6.43 ps | 8.78 ps | 5.04 ps | no |
| vdl_step_mean | at least 0 | 7.40 ps | 9.81 ps | 5.79 ps | yes |
| dcmp_offset_sigma | at most 1.0 ps | 3.22 ps | 5.93 ps | 2.21 ps | no |
| dcmp_offset_budget (mean +- 3 sigma) | within +-3.0 ps | -8.25 to 11.05 ps | -16.35 to 19.24 ps | -5.55 to 7.73 ps | no |
| dcmp_offset_mean (stretch) | within +-3.0 ps | 1.40 ps | 1.45 ps | 1.09 ps | yes |
| v2d_offset_sigma | at most 0.21 LSB | 7.53 LSB | 8.40 LSB | 6.53 LSB | no |
| v2d_offset_budget (mean +- 3 sigma) | within +-0.64 LSB | -22.7 to 22.4 LSB | -25.3 to 25.1 LSB | -19.8 to 19.4 LSB | no |
| v2d_offset_mean (stretch) | within +-0.64 LSB | -0.15 LSB | -0.10 LSB | -0.15 LSB | yes |

| bench | run folders |
|---|---|
| vdl_mismatch | vdl_mismatch_tt, vdl_mismatch_ss_cold, vdl_mismatch_ff_hot |
| dcmp_offset | dcmp_offset2_tt, dcmp_offset2_ss_cold, dcmp_offset2_ff_hot |
| v2d_offset | v2d_offset_tt, v2d_offset_ss_cold, v2d_offset_ff_hot |

The vernier limit is the 0.5 ps a stage that keeps 32 stages within 0.2 LSB of wander. The
comparator limits are a sixth and a half of the nominal step where it is smallest (6.0 ps at
ff_hot), in ps, because under mismatch the step of a single sample is itself far from nominal.
The V2D limits come from the correction budget, which gives the residue path 2 mV at the input
(0.64 fine LSB), with the sigma row at a third of it.

None of the three blocks meets its mismatch limit, by a factor of 2 to 40. In 6 of 30 samples
at tt the mean step of four stages was zero or negative. The causes, found by switching the
kit's mismatch off on all but one group of devices, are in the design notes "vdl: the vernier step
does not survive mismatch", "dcmp: decision offset of a third to a half of the vernier step" and
"v2d: offset of several fine LSB under mismatch". In short, the 0.4/0.5 diodes that set the line
gate voltages in vdl_bias and in the V2D dominate the common step error and the V2D offset, the
1/0.5 starve devices dominate the stage-to-stage step, and the comparator's input inverters
dominate its offset.

## Cost

One sample at one corner takes about 1.8 s of one core for vdl_mismatch, 3.5 s for dcmp_offset and
4.6 s for v2d_offset. A whole `signoff run` (30 samples at three corners) measured 166, 309 and
410 s, 14.8 core-minutes in all, on the shared 8-core machine with three runs side by side.

## Planted fault

tests/faults/vdl_bias_gates_swapped.patch exchanges the two starve gates on the cell's instance
line in vdl_stage, so the UP path of every stage runs on the fast current. The row vdl_step_mean
then reads -4.6 to -6.2 ps at the three corners and fails at each.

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

## Sizing

The attempts below change only device sizes, each at tt with 30 samples on the schematic, and
the V2D also on its extraction. They were measured on a rerun of the unchanged circuit rather
than on the results above, because the wire estimates of vdl_stage have grown since (2.14 fF on
each stage output, 0.69 fF on each starved node). The rerun reads 10.45 ps for vdl_step_sigma,
6.97 ps for vdl_step_local_sigma, 3.32 ps for dcmp_offset_sigma (6.20 ps at ss_cold) and 7.51 LSB
for v2d_offset_sigma. Note that `signoff sim` takes the extracted V2D for v2d_offset once
build/layout/v2d.gds exists, where it reads 5.75 LSB with a mean of 3.23 LSB. Add `--schematic`
to simulate the schematic.

Nominal figures come from the same deck without mismatch (`--samples 0`, folder name ending in
`_nom`). Group runs set the kit's `mm_ok=0` on the named instances in the generated netlists,
so that only the other devices carry mismatch.

### What the kit's models give

The kit draws the threshold and the mobility of every sg13_lv device from Gaussians whose sigma
falls with the square root of the gate area (sg13g2_moslv_mismatch.lib and
sg13g2_moslv_mod_mismatch.lib), and its drawn width and length from Gaussians of fixed sigma.

| device | A_VT | A_beta | sigma of W | sigma of L | gate capacitance |
|---|---|---|---|---|---|
| sg13_lv_nmos | 3.9 mV um | 0.5 % um | 4 nm | 2 nm | 15.4 fF/um2 |
| sg13_lv_pmos | 2.2 mV um | 0.33 % um | 4 nm | 2 nm | 17.5 fF/um2 |

The multiplier m counts in the area of the threshold and mobility terms, but the width and
length are drawn once for each instance, so m does not average them. At the operating point
at tt the line diodes of vdl_bias carry 10.5 and 11.6 uA at a gm/Id of 6.4 /V.

| devices | W/L (um) | sigma of VT | sigma of the current it sets |
|---|---|---|---|
| line diodes of vdl_bias and of the V2D | 0.4/0.5 | 8.7 mV | 5.6 % |
| starve devices of vdl_cell | 1/0.5 | 5.5 mV | 3.5 % |
| switches of vdl_cell | 0.5/0.13 | 15.3 mV | |
| PMOS mirrors of vdl_bias and of the V2D | 2/0.5 | 2.2 mV | 1.7 % |
| input PMOS of dcmp | 0.5/0.13 | 8.6 mV | |
| input NMOS of dcmp | 0.3/0.13 | 19.8 mV | |

### Vernier step

The step is the delay difference of two paths whose currents differ by 10.3 %, and it reads
8.47 ps at tt, so one percent of current error in one path moves the step by 0.82 ps. The 0.5 ps
limit therefore allows about 0.6 % of current error in all, where one bias diode gives 5.6 % and
one starve device 3.5 %. Split evenly, that would take about 350 times the gate area of the
bias diodes and 140 times that of the starve devices. Two things rule it out. A bias diode must
keep the 0.5 um length of the starve devices it is mirrored to, so its current grows with its
area. And the starve device's gate area loads the node between switch and starve device, whose
charge sharing with the starved node does not depend on the current, so the step shrinks faster
than its mismatch (design note "vdl: a larger starve device shrinks the step faster than its
mismatch").

In the table the diodes are the six 0.4/0.5 NMOS of vdl_bias (XMBVP, XMBVN, XMBLP, XMBLN, XMSH,
XMSL), the PMOS are its six 2/0.5 mirrors, and the starve devices are XMSA1 and XMSB1 of
vdl_cell. Sigmas and means are in ps over 30 samples, the step and the stage delay nominal.

| attempt | sizes (W/L in um) | step sigma | local sigma | step mean | step | stage | run folder |
|---|---|---|---|---|---|---|---|
| unchanged | diodes 0.4/0.5, starve 1/0.5 | 10.45 | 6.97 | 8.01 | 8.47 | 160.2 | base |
| 1 | 4 x area: diodes 0.8/1, starve 2/1 | 4.57 | 4.20 | 4.74 | 4.29 | 121.3 | a1_vdl_4x |
| 2 | 16 x area: diodes 1.6/2, starve 4/2 | 3.09 | 3.12 | 1.32 | 0.57 | 87.1 | a2_vdl_16x |
| 3 | 4 x area by length: diodes 0.4/2, starve 1/2 | 4.52 | 4.63 | 3.40 | 2.45 | 129.9 | a3_vdl_long4x |
| 4 | bias alone, 16 x area: diodes 1.6/2, PMOS 8/2 | 13.69 | 12.66 | 17.80 | 16.80 | 226.4 | a4_vdl_bias16x |
| 5 | bias alone at 4 x current: diodes 1.6/0.5, PMOS diodes 4/1, PMOS copies 16/1 | 9.70 | 8.29 | 10.57 | 10.43 | 176.6 | a5_vdl_bias4x |

Attempts 1 to 3 cut the sigma but cut the step more, so the sigma over the step goes from 1.23
to 1.07, 5.4 and 1.84. Attempt 4 mirrors 2 um long diodes to 0.5 um starve devices and runs the lines
at about half their current. Attempt 5 keeps every length and halves the part common to all
stages (from about 7.8 to 5.0 ps, taken as the quadrature difference of the two rows),
but the deck's supply current rises by 182 uA at tt (0.22 mW of the 0.33 mW left under the
3.0 mW power limit). None of the cell attempts can be drawn by layout/v2d.tcl, whose stage
column holds 3.82 um (attempt 1) and 4.82 um (attempts 2 and 3) of devices in a 3.7 um pitch.

The rest of the cell is above the limit on its own. With mismatch off on the starve devices and
on all of vdl_bias, the rows read 3.81 and 3.71 ps (g5_vdl_nostarve_nobias). With the switches
off as well, they read 2.71 and 2.07 ps (g6_vdl_noswitch), and with the whole cell off, 0.56 and
0.15 ps (g7_vdl_nocell). The minimum-size switches thus give about 3.1 ps and the inverters and
reset devices about 2.1 ps of the stage-to-stage part, and each group would need 40 to 100
times its gate area on nodes whose load sets the step.

The best figures are 3.09 ps (vdl_step_sigma) and 3.12 ps (vdl_step_local_sigma) of attempt 2,
on a step of 0.57 ps that the converter cannot use. The only attempt with a usable step (attempt 5, 10.4 ps) improves
vdl_step_sigma by 7 %. Reaching 0.5 ps needs the two paths of a stage to match within 0.3 % of the stage delay, which these devices cannot do at any size
that keeps the step. It would take a step that does not come from the difference of two long
starved delays, or a correction of each stage's step after the fact.

### Delay comparator

The comparator's offset is the threshold difference of its two input inverters divided by the
slope of the line nodes. A larger input inverter lowers the first and, through its gate load on
the line node, the second, so area pays only up to about four times. In the table the inputs
are XMIA and XMIB (PMOS) and XMJA and XMJB (NMOS). Offsets are in ps, the step and the stage delay
nominal from vdl_mismatch with the same sizes.

| attempt | sizes (W/L in um) | offset sigma | offset mean | nominal offset | step | stage | run folder |
|---|---|---|---|---|---|---|---|
| unchanged | inputs 0.5/0.13 and 0.3/0.13 | 3.32 | 1.45 | 1.44 | 8.47 | 160.2 | base_dcmp |
| 1 | 4 x area: inputs 1/0.26 and 0.6/0.26 | 2.13 | 1.00 | 0.98 | 9.07 | 182.0 | b1_dcmp_4x |
| 2 | 16 x area: inputs 2/0.52 and 1.2/0.52 | 2.17 | 0.66 | 0.50 | 9.27 | 243.6 | b2_dcmp_16x |
| 3 | attempt 1, and the cell's output inverters at twice the width (2/0.13 and 1/0.13) | 2.29 | 1.43 | 1.53 | 13.74 | 226.3 | b3_dcmp_4x_drive2x |
| 4 | attempt 1, and the eight latch devices at 4 x area (2/0.26 and 1/0.26) | 2.79 | 1.03 | 0.94 | 9.04 | 180.9 | b4_dcmp_4x_latch4x |

Attempt 1 reads 3.13 ps at ss_cold (b1_dcmp_ss_cold, against 6.20 ps unchanged in
base_dcmp_ss_cold) and 1.76 ps at ff_hot (k_dcmp_ff_hot). Its nominal stage delay is 244.1 ps at
ss_cold and 142.2 ps at ff_hot, against 216.3 and 124.1 ps unchanged. Group runs on attempt 1
give 1.48 ps with the input inverters free of mismatch (g1_dcmp4x_noinv) and 0.74 ps with the
whole comparator free (g2_dcmp4x_nodcmp), so the inputs still give about 1.5 ps, the latch 1.3
ps, and the cells and bias 0.74 ps. Attempt 3 loads the starved node with the stronger inverter
and slows the stage more than it steepens the edge. Attempt 4 slows the latch, whose nodes are still
short of the rails when the bench reads them 1.15 ns into the frame.

The best figure is 2.13 ps of attempt 1. The 1.0 ps limit would need the slope at the
comparator about twice as steep for the same input area without loading the starved node, and
a latch with half its present offset at the same speed. Neither comes from sizing this
comparator, so the limit would take a comparator whose threshold error does not pass through the
line slope.

### V2D

The line diodes XMBP and XMBN turn the pair currents into the gates of the two lines and set
most of the offset. In the table the PMOS are XMLP, XMLN (diodes) and XMCP, XMCN (copies). The
offset is in fine LSB and the lead at zero input in ps, both sigmas over 30 samples. The gain
and the V2D delay are nominal.

| attempt | sizes (W/L in um) | offset sigma | lead sigma | kd (ps/mV) | V2D delay (ns) | run folder |
|---|---|---|---|---|---|---|
| unchanged | diodes 0.4/0.5, PMOS 2/0.5 | 7.51 | 57.6 | 1.23 | 1.07 | base_v2d |
| unchanged, extracted | | 5.75 | 53.4 | 1.47 | 1.15 | base_v2d_ext |
| 1 | 4 x area: diodes 0.8/1, PMOS 4/1 | 4.40 | 49.9 | 1.80 | 1.29 | c1_v2d_4x |
| 2 | 16 x area: diodes 1.6/2, PMOS 8/2 | no figure | 43.0 (28 samples) | 2.42 | 1.49 | c2_v2d_16x |
| 3 | 4 x current: diodes 1.6/0.5, PMOS diodes 4/1, copies 16/1 | 4.38 | 40.6 | 1.48 | 1.17 | c3_v2d_4x_current |
| 3, extracted | | 4.69 | 49.7 | 1.68 | 1.25 | c3_v2d_extracted |
| 4 | 4 x current: diodes 1.6/0.5, copies 8/0.5 | 4.71 | 43.0 | 1.44 | 1.17 | c4_v2d_4x_short |
| 4, extracted | | 4.17 | 44.0 | 1.66 | 1.26 | c4_v2d_extracted |
| 5 | as 4, each diode four fingers of 0.4/0.5 | 3.96 | 35.5 | 1.39 | 1.14 | c7_v2d_sch |
| 5, extracted | | 4.18 | 42.9 | 1.59 | 1.23 | c8_v2d_extracted |
| 5 with copies of 9/0.5 | | 3.83 | 30.8 | 1.25 | 1.07 | c8_v2d_sch |

Attempts 1 and 2 lengthen the diodes away from the 0.5 um starve devices, so the lines run at a
lower current and the gain rises by 46 and 97 %. Most of the gain in LSB of attempt 1 is that
gain, and its lead sigma barely moves. In attempt 2, 2 of the 30 samples lose the DN edge at +50
mV within the deck's 1.8 ns, so the row has no figure (the other 28 read 2.86 LSB). Attempt 3
puts 20 um2 of PMOS gate on LP and LN and a pole of about 3 ns on the mirror, which the linearity
bench reads as a low gain and a bent sweep (design note "v2d: larger PMOS mirrors slow the line
gates"). Attempt 4 keeps the PMOS at 0.5 um, but its single 1.6 um diode finger loses the
narrow-width threshold shift of the 0.4 um diode, so the gain rises by 14 to 17 % at tt, and at
ss_cold it reads 1.41 of its target at code 16, past the trim range (design note "v2d: a wide line diode moves the gain past
the trim at ss_cold"). Attempt 5 draws each diode as four 0.4/0.5 fingers (ng=4 in the
schematic, four fingers in layout/v2d.tcl) and keeps the corner spread of the present V2D. Its extracted runs carry the prefix c8,
because they were made from the 9/0.5 schematic, whose copies layout/v2d.tcl draws at 8/0.5.

| nominal kd (ps/mV, schematic) | tt | ss_cold | ff_hot | run folders |
|---|---|---|---|---|
| unchanged | 1.23 | 1.59 | 0.98 | base_v2d_CORNER_nom |
| attempt 4 | 1.44 | no DN edge at +50 mV | 1.05 | c4_v2d_CORNER_nom |
| attempt 5 | 1.39 | 1.80 | 1.13 | c7_v2d_CORNER_nom |
| attempt 5 with copies of 9/0.5 | 1.25 | 1.56 | 1.02 | c8_v2d_CORNER_nom |

On the linearity bench (benches/v2d_lin.py, extracted V2D) attempt 3 reads 0.48 LSB at trim code
24 with kd_ratio16 0.93 at tt (c3_v2d_lin_tt). Attempt 4 reads 0.31 LSB at code 5 with
kd_ratio16 1.12 at tt (c4_v2d_lin_tt), and at ss_cold its trim search fails with 1.17 at code 0
(c4_v2d_lin_ss_cold). Attempt 5 reads kd_ratio16 1.08 at tt and at ss_cold, and trims at
code 9 and 10. After trim it reads 0.31 LSB at tt (c7_v2d_lin_tt) and 0.63 LSB at ss_cold with
its line resolved at 51.9 ns (c8_v2d_lin_ss_cold), so the linearity row stays open at ss_cold
as it was. The unchanged V2D was not rerun on this bench.

After a 100 mV step of residue, the lead of the extracted V2D settles within 8 ns for the
unchanged circuit and attempts 4 and 5, and reaches 94 % in 8 ns for attempt 3 (decks built
from the nominal runs, launched 2, 4, 8, 16 and 40 ns after the step).

Group runs on attempt 3 give a lead sigma of 23.5 ps with the six mirror devices free of
mismatch (g3_v2d_c3_nomirror) and 14.9 ps with the pair, its followers and tails free as well
(g4_v2d_c3_linesonly). The mirrors thus still give about 33 ps, the pair with its tails about 18
ps and the two lines about 15 ps.

The best figures are 3.83 LSB on the schematic (attempt 5 with 9/0.5 copies, c8_v2d_sch) and
4.17 LSB extracted (attempt 4). The 0.21 LSB limit is a lead sigma of about 1.6 ps at 1.23 ps/mV
(0.66 mV at the input). Each of the three groups is 9 to 20 times above it on its own, which by
area means 80 to 400 times the gate area of every device in the mirrors, the tails and both
lines, and in the lines the same stage matching that the vernier lacks. The limit therefore
needs an offset trim of the V2D or a correction of the fine code's zero, not sizing.

### What to keep

Keep attempt 5 of the V2D. It lowers v2d_offset_sigma at tt from 7.51 to 3.96 LSB on the
schematic and from 5.75 to 4.18 LSB on the extraction, where the mean falls from 3.23 to 2.14
LSB. It costs four times the current in the two line diodes (56 uA more from the supply at tt,
68 uW of the 0.33 mW left under the power limit), widens the drawn V2D from 164.5 to 176.8 um at
the same 21.7 um height, and raises the gain by 13 to 16 % at every corner, which the trim takes
at a lower code (code 9 at tt and 10 at ss_cold). The extraction passes DRC and LVS (`signoff run signoff/v2d.toml --only
lvs,drc`, c7_lvs_drc). Copies of 9/0.5 would bring the gain back within 5 % of today's at every
corner, but layout/v2d.tcl draws their 4.5 um fingers 4 um wide and LVS fails (c8_lvs_drc), so
they need three fingers a copy first.

Do not keep attempt 1 of the comparator yet. It halves the ss_cold figure, but it costs 14 % of
stage delay at every corner, about 1.6 ns over the 57 stages at ss_cold, and a stage pitch of
3.8 um in layout/v2d.tcl (3.73 um of devices do not fit 3.7 um). With it and the V2D of
attempt 4, the UP edge of the linearity bench at ss_cold (code 31, -150 mV) did not reach the
last stage within the 15.95 ns that the frame leaves after the launch (k4_v2d_lin_ss_cold),
where attempt 4 alone resolved at 52.2 ns (c4_v2d_lin_ss_cold). It fits only if the line gets
that time back.

No vernier sizing is worth keeping.

## Cost

One sample at one corner takes about 1.8 s of one core for vdl_mismatch, 3.5 s for dcmp_offset and
4.6 s for v2d_offset. A whole `signoff run` (30 samples at three corners) measured 166, 309 and
410 s, 14.8 core-minutes in all, on the shared 8-core machine with three runs side by side.

## Planted fault

tests/faults/vdl_bias_gates_swapped.patch exchanges the two starve gates on the cell's instance
line in vdl_stage, so the UP path of every stage runs on the fast current. The row vdl_step_mean
then reads -4.6 to -6.2 ps at the three corners and fails at each.

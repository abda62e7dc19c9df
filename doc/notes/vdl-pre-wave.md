# vdl_cell: PRE does not reset the lines at once

PRE was meant to clear every stage of the V2D lines and the vernier at the same moment. In the
cell it drives only a 0.3/0.13 NMOS on each stage output (AO, BO) and the delay comparators'
precharge. The starved node of each path (ax, bx) has no PRE device. When LAUNCH falls, a stage
whose input is still high keeps its starved node low, so the plain output inverter's 1/0.13 PMOS
holds the output high against the small PRE device. The reset therefore still runs down each line
as LAUNCH's falling edge passes from stage to stage.

A chain of eight vernier stages at tt (schematic cells of commit 12e07cc, with the real bias,
ladder and vdl_bias; both inputs falling at 12 ns and PRE rising at 12 ns) showed the stage
outputs falling at 12.15 ns (stage 1), 12.23 ns (stage 2), 12.41 ns (stage 4) and 12.75 ns
(stage 8), about 85 ps a stage, and stage 8 still at 0.93 V 0.4 ns after PRE rose. The 65
stages behind a V2D line take about 5.5 ns of PRE's 9.4 ns at tt, more at ss_cold. The lines are
clear before LAUNCH rises at 37.5 ns in every corner run so far, so conversions are right, but the
reset costs time points (a wave of switching stages) and margin at ss_cold.

The fix is a PRE device on every starved node, so that each stage resets whatever its input
does. It comes with the rebuilt stage cell and its `pre_reset` bench (every stage of a V2D line
and of the vernier reset within 0.5 ns at ss_cold) and is listed as open in signoff/pending.

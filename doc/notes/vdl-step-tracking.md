# vdl: the vernier step does not track the delay gain at ff_hot

With both the v2d lines and the vernier starved from the IBIAS mirrors, Kd * 6.25 mV / delta
at code 16 came out 0.89 at tt, 0.98 at ss_cold and 1.50 at ff_hot, so ff_hot needs 33 % less
gain and lies outside the trim range. The step itself moves from 24.4 ps (ss_cold) to 16.2 ps
(tt) to 12.8 ps (ff_hot), against a 1.08 to 1.32 V supply that should move it the other way.
The vernier buffers run at 30 to 35 uA through minimum switches, so at ss_cold a large part of
each delay is the input edge reaching the switch threshold rather than C * V / I, and that
part differs from the v2d lines, which run at about 13 uA. rppd accounts for only +-9 %.

Starving the vernier harder does not fix it within the line's time window. A 10-stage copy
of the line behind the v2d (same loads) gave Kd * 6.25 mV / delta, normalised to tt, of
1.08 (ss_cold) and 1.73 (ff_hot) as drawn. At 15 and 17.5 uA with half-size switches and
resets it improved to 1.12 and 1.28, and with full-size switches at the same current ff_hot
overshot to 0.55; but those stages take 270 to 420 ps at ss_cold, against about 180 ps for
72 stages to finish inside the 15.6 ns window. At 20 to 23 uA, or with smaller comparator
inputs, ff_hot went back to 1.6 to 2.0. ff_hot is the corner that decides. The likely cause: with
Vtn + |Vtp| far below VDD the unstarved reset device of each inverter fights the starved
one, and that share of the delay grows as the current falls, differently in the v2d lines
(15 uA) and in the vernier. Still open: the cell sizes are unchanged; a fix needs the v2d
line stages and the vernier stages at the same current density and load, or less capacitance
per stage so that a lower current still fits the window.

The fix took both routes. The v2d lines are now built from the vernier's own stage (vdl_cell
with a dcmp as its load and the same wire estimate), and every starve current comes through
a copy of the v2d pair: the vernier's slow and fast currents are the two sides of a replica
pair on ladder taps T8 and T9, 50 mV apart. Kd * 6.25 mV / delta at code 16 then read 0.957
at tt, 1.024 at ss_cold and 0.899 at ff_hot (signoff sim v2d_lin, 2026-12-20).

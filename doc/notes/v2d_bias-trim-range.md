# v2d_bias: code changes settle slowly, and code 16 sat low

The trimmed tail is a fixed PMOS mirror and five binary groups of long-channel units, each
switched in series. With the units at W/L 0.3/26 (42 nA) their gates put about 2 pF on the
mirror's gate node. When the code changes, the switched units move between saturation and
zero current, their channel charge kicks that node, and it settles over tens of ns. In
v2d_lin runs that changed the code inside one transient, Kd at code 16 came out 5 % below the
mean of codes 15 and 17 at ss_cold (signoff sim, 2026-12-20), and the law looked steeper than
it is. The bench now measures each code in its own run from its own operating point. The
converter sets TRIM once, so only the bench is affected, but a steered unit bank (each unit
always on, its current switched between the tail and a dump node) would remove the kick.

In the same runs, codes measured from their own operating point gave Kd x 6.25 mV / delta of
about 0.91 at tt, 0.95 at ss_cold and 0.86 at ff_hot when extrapolated to code 16, so the
tail was about 3 % too strong at code 16 for every corner. The fixed part is now W/L 3.6/1
(9.7 uA), which moves code 16 to about 10.3 uA.

That tail gave a trim range of only about ±11 % around code 16, and Kd at code 16 still sat
about 4 % below the middle of its corner spread. The units are now W/L 0.3/17 (61 nA each at
tt) and the fixed part W/L 3.36/1, so the tail runs from 10.5 uA at code 0 to 8.6 uA at code
31 and code 16 sits about 2 % lower than before (single-block operating point at tt). With
the fixed part at 3.4/1, Kd at codes 0 and 31 read -13.7 % and +18.7 % of code 16 at tt,
-16.7 % and +19.3 % at ss_cold, and -14.5 % and +20.0 % at ff_hot (signoff sim v2d_lin,
2026-12-20).

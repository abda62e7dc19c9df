# vdl: lead stages that did not track the vernier step

The 8 lead stages were starved from a second copy of the v2d pair on ladder taps T7 and T10,
150 mV apart, and gave T0 of 22.2, 23.1 and 24.0 delta at ff_hot, tt and ss_cold, so F at zero
input read 21, 22 and 24 (signoff sim v2d_lin, 2026-12-20). At 150 mV that pair compresses,
and its current step is not three times the vernier pair's step by the same factor at every
corner.

Each lead stage's currents are now formed from the vernier replica's own side currents. Each lead
diode takes twice one side current and gives back the other side current through an NMOS
copy of that side's diode, so the fast lead current is I + 3 dI and the slow one I - 3 dI,
where I +- dI are the vernier's fast and slow currents. The second replica is gone and taps
T7 and T10 are no longer used inside vdl_bias.

Tracking improved, but a stage with three times the current step gives less than three times
the delay step. Each lead stage then came out at 2.52, 2.62 and 2.67 delta at ff_hot, tt and
ss_cold, T0 at 20.3, 20.9 and 21.3 delta, and F at zero at 19, 20 and 21 (signoff sim
v2d_lin, 2026-12-20).

A lead at I +- 3.5 dI (4.5 times one side current less 2.5 times the other, with the diodes
doubled) was tried on the line deck alone. Each lead stage came out at 2.78 delta at tt but
3.89 delta at ss_cold, because a small error in the unequal mirror ratios is multiplied in
the difference. Each lead current stays at I +- 3 dI from equal devices. Still open: T0 needs about
24.5 delta for F = 24 at zero, which wants either a lead stage whose delay step scales with
its current step, or one more lead stage.

A ninth lead stage was added. At tt T0 came out at 23.7 delta and F at zero at 23
(signoff sim v2d_lin, tt, 2026-12-20), and the coarse-bin centres of the whole converter read
F of 22 to 24 (sign-off run of 2026-12-20, bins). Nine lead stages still fall short of 24 delta at
tt, and the other corners have not been measured with nine stages.

# vdl: F at zero input was off by one to three codes

F must read 24 at zero residue with the UP edge's lead placed half a step from either comparator
threshold. A full dummy inverter added to the DN side of the last lead stage, meant as that
half step, gave F = 27, and the line without it gave F = 25 with the last deciding stage only
2 ps from its threshold. The first comparator stage gains about 10 ps on its own: its slow
buffer takes the steep edge of a fast buffer from the last lead stage, and a steep input shortens
a starved stage. An extra load also delays the next stage through its slower edge, so a
dummy moves the UP edge's lead by about twice its own delay.

The half step is now a single 0.5 um NMOS gate on the UP node of the last lead stage, which
takes about 10 ps from the UP edge's lead. F reads 24 at zero input at tt and ss_cold, but 25 at
ff_hot, where the step shrinks to 12.8 ps and the boundary gain does not shrink with it.

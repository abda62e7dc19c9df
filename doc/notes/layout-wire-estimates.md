# layout: the wire estimates stopped the V2D's LVS

The first LVS of the drawn V2D failed before any device was compared: signoff reads the kit's
`cparasitic` as an ideal capacitor, which no layout can match, and the flattened schematic of
v2d held 36 of them (the 20 wire estimates of v2d.sch and CWA and CWB in each of the eight
vdl_cell instances).

The V2D's own estimates (CWLP, CWBP, CWLN, CWBN, CWU0 to CWU7, CWD0 to CWD7) are removed from
v2d.sch, because the extracted netlist now carries the wiring of the drawn block. CWA and CWB
load the inner nets ax and bx of vdl_cell, which no port reaches, so they can't simply move up to
the subcircuits that instance the cell. They now sit in `vdl_stage` of spice/vdl.spice on the
nets `xcell.ax` and `xcell.bx`: ngspice names the inner nets of the instance `Xcell` that way, so
the two loads land on the same nets as before. `vdl_lead` instances `vdl_stage`, so it gets them
too, and they are not repeated there.

A two-stage line and one lead stage at tt (ngspice, outside signoff) confirm it: the lead
stage's outputs cross at 2.541133 ns with the estimates inside the cell and with them in
vdl_stage, at 2.485702 ns with neither, and at 3.009871 ns with ten times the load in
vdl_stage. After the change LVS matches 254 devices and 9 ports.

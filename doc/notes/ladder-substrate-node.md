# ladder: floating substrate node

The ladder's rppd bodies and tap wiring capacitors were returned to VSS, which is not a port of the
ladder, so the node floated inside the cell and the operating point reported a singular matrix. Both
now return to the global ground node 0. The ports are VREFP, VREFN and T1 to T15, since T0 and T16 are
the same nets as VREFN and VREFP and a subcircuit cannot join two ports without a device between them.

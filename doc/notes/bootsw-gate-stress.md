# bootsw: boosted gate overstress

At ff_hot with VIN at 1.1 V the first cut put 1.8 V across the protection device (M9) that pulls the
boosted gate down. Its source node X fell to ground as soon as the switch opened, while the gate node
was still at 2.2 V and, through M5, still tied to the charged top plate. At turn-on the bottom plate
dipped to -0.26 V when the gate drew its charge from the top plate, and node Z followed it, so M6 and
M8 saw 1.5 to 1.6 V.

The fix: M10 is now weaker than M9, so X stays near VDD - Vt while the gate discharges; the boot
capacitor went from 300 to 180 fF (boost 0.83 VDD, gate at most about 2.15 V); the local inverter
falls slowly (M13 L = 0.5 um) and M3 and M4 are wider, so the bottom plate holds at ground while the
gate first charges. Ron at ss_cold rose from 148 to 194 ohm. What remains at ff_hot is up to 1.38 V
for tens of picoseconds at the phase edges (edge overshoot of PH and the inverter, a small dip of Z).

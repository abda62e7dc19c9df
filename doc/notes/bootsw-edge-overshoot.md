# bootsw: edge overshoot past 1.32 V at ff_hot

At ff_hot the supply is 1.32 V, which is also the limit across any two terminals, so every internal
node that rests at a rail may not overshoot it at all. bootsw_stress read 1.385 V. The worst pairs
were the bottom plate against PH (CB dipped to -65 mV at the start of track while the top plate shared
its charge with the gate), the local inverter's output PHB (over and under the rails by 20 to 50 mV
from the Miller kick of the 100 ps PH edge), Z (pulled below ground with CB) and X (kicked above VDD
by the rising gate).

PH now reaches M6, M8 and the inverter through an RC of about 0.4 ns (rppd of about 4 kohm and 96 fF),
so the internal edges are slower than the input's. M3 is 5 um (was 3 um) and holds CB closer to
ground. M11 is 1 um (was 0.5 um) and holds X at VDD against the gate. PHB, Z and X carry 54, 38 and
38 fF. The stress fell to 1.3256 V at ff_hot (1.206 V at tt, 1.141 V at ss_cold), and Ron at ss_cold
is 201 ohm (was 194 ohm).

The last 6 mV is still open, and it is spread over most of the devices: at ff_hot eleven of the
thirteen read between 1.3226 and 1.3256 V, so no single change closes it. Two nodes set the worst
pairs. PHB dips 5.5 mV below ground at the end of track (510 ns), kicked through the inverter's own
gate-drain capacitance by PHI's falling edge while the weak M13 holds it. The gate node dips 4.9 mV
below ground in hold (527 ns), when the input falls from 1.1 to 0.2 V in 2 ns and couples through
M1 and M2, and M4 and M9 then see VDD plus the dip.

Trials in a stand-alone run of the bootsw_stress deck at ff_hot, none kept:

| change | worst pair (V) | PHB low (mV) | gate low (mV) | Ron max (ohm) |
|---|---|---|---|---|
| none | 1.3256 | -5.5 | -4.9 | 177 |
| M13 1u/0.13u | 1.3484 (M5) | -2.5 | -4.9 | 123 |
| M10 1u | 1.3255 | -5.5 | -2.9 | 197 |
| M10 2u, M9 6u | 1.3276 (M8) | -5.4 | -1.2 | 196 |
| M10 2u, M9 6u, M13 1u/0.5u | 1.3317 | -11.7 | -1.4 | 142 |

A stronger gate pull-down removes most of the hold dip but moves the excess to M8, and a faster
PHB edge raises the boost and moves it to M5.

A protection device in series with the inverter's NMOS would not close it either. The ringing is
on the gates too: PHB drives M3, M10 and M11, so PHB 5 mV below ground is 1.325 V from gate to
source on M11 and from gate to drain on M10, whatever sits in the inverter's stack. At 1.32 V no
node may rest at one rail while another terminal of the same device rests at the other, because
every edge kicks a resting node some mV outwards and no finite holding resistance makes that zero.

Fix: the switch makes its own upper rail. VDDL is 2 % below VDD, from an rhigh divider of about
6 uA with 380 fF of decoupling, and feeds every pull-up (M8, M11, M12), the top-plate charger M4
and the gate of M9. PHI peaks 2 % below VDD because a 213 kohm rhigh from PHI to ground divides
against RPH. The only devices on real VDD are the PMOS wells, and the bench now measures M4, M8,
M9, M11 and M12 against VDDL, which is where their terminals are. The lower boost (0.98 VDD on
the top plate) cost 10 % of Ron, so the boot capacitor went from 11 to 13 um square (about
255 fF, see the notes on the Ron reading and on the zero-residue offset).
The damping loads stay: without CPB, CZ and CX the ringing reached 26 mV (CB) and left 8 mV of
margin at ff_hot. bootsw_stress now reads 1.3002 V at ff_hot, 1.2339 V at ss_cold (M9, see the
note on the Ron reading) and 1.1847 V at tt, and 1.3024 V at the worst crossed corner,
ss_cold_high (signoff sim, schematic, 2026-12-20).

# vdl: the step per stage was a small share of the stage delay

The replica pair sets the slow and fast paths about 12 % apart in current, so a stage whose
delay went fully as 1/I would give a step of 12 % of its delay. With each path built as an
NMOS-starved inverter followed by a PMOS-starved inverter, every node of the stage ramped
slowly, and the step came out at 5 to 8 % of the delay in a ten-stage line at tt and ss_cold.
The step fell further as the starve current rose (4 % at 40 uA). A step of 15 ps then needs
stages of about 200 ps at tt and 290 ps at ss_cold, and 64 such stages do not fit between the
launch at 37.5 ns and the capture at 53.1 ns.

Two effects set the share. Each starved inverter takes a slow input edge, so its switch turns
on gradually while the precharge device still conducts. With the switch next to the output,
the node between switch and starve device also shares its charge with the output at once,
which does not depend on the current.

Each path is now one NMOS-starved inverter (starve device at the rail, a narrow switch above
it, a narrow precharge device) and a plain inverter, so every stage output has a sharp edge
and the next switch turns on at once. The step is about 6.5 % of a 150 ps stage at tt. The
lead section is cut from 24 stages to 8 (now 9), starved three vernier steps apart, so the
V2D, nine lead stages and 48 comparator stages fit in the window. The step is therefore about 10 ps at tt
rather than 15 ps.

Note that this cell starves only the falling edge of each path (an N-block) and restores the
edge with a plain inverter, so the V2D lines built from it are N-blocks with plain inverters
between them, not the interleaved N-blocks and P-blocks of the specification. The P-block
(a PMOS-starved inverter fed from the PMOS side of the same mirrors) still has to come back as
the second half of the stage, with a sharp edge after each starved inverter. It is listed as
open in signoff/pending.

# CMFB: NMOS switches off at a high output common mode

With NMOS-only switches (W/L 0.5/0.5), the output common mode at ss_cold
took more than 350 ns to come down from 0.85 V to 0.6 V after power-up. It
moved only about 35 mV per conversion. At 0.75 V and above, an NMOS with
its gate at 1.08 V and body effect is in deep subthreshold, so Cb barely
shared charge with the outputs.

The switches on the output and VOCM sides are now transmission gates
(NMOS 1/0.5, PMOS 2/0.5), driven by a local inverter for each phase. The
switches on the CMC and VB sides stay NMOS because those nodes sit near
0.45 V. The common mode now settles to 605 mV by the fifth conversion at
ss_cold.

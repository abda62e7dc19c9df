# miyo-vernier

miyo-vernier is an 8-bit, 20 MS/s subranging ADC hard IP for the pulse-amplitude
channel of an industrial time-of-flight lidar receiver, on IHP SG13G2 (sg13_lv
devices) at 1.2 V. A 3-bit flash resolves the coarse bits. The residue, amplified by
2 in a switched-capacitor subtractor, drives a differential voltage-to-delay
converter (V2D) that speeds one line and slows the other. A vernier delay line with 48 delay comparators quantizes the delay
difference into the fine bits. The fine range spans 1.5 coarse steps, so digital
correction absorbs coarse errors of up to +-25 mV, and a 5-bit trim sets the V2D's
bias current so that its delay gain matches the vernier step.

The V2D lines and the vernier are built from one stage cell (`vdl_cell`) with the
same comparator load. In this cut each path of the cell is an NMOS-starved
inverter (an N-block) followed by a plain inverter. The P-blocks that the
specification interleaves with the N-blocks are not in the cell yet (see
signoff/pending). The vernier's slow and fast starve currents are the two
side currents of a replica of the V2D's degenerated pair, driven by two filtered
ladder taps 50 mV apart. A V2D input of 6.25 mV then moves the two V2D lines'
currents by one eighth of the replica's step, and eight V2D stages give one
vernier step, whatever the resistor, transconductance and bias current do.

The V2D is drawn (layout/, a Magic script, `make layout`), and every bench
simulates its extracted netlist. The vernier is not drawn yet. Its wire
estimates are the extracted values of the same stage in the drawn V2D, so the
two lines and the vernier see the same loads. The layout is described in
doc/v2d-layout.md.

## Block diagram

```
VIN -[bootsw]-+- 7 x cmp (Cc on VS, then on tap T2k+2) -- CT[6:0] ---------+
              |        thresholds 0.3 ... 0.9 V                          |
              |  ladder (16 x rppd, VREFN ... VREFP) -- odd taps --+     |
              |                                     dac_sel (XOR) |     |
              +- VS = Cs+ bottom plate <--- selected tap (EN) -----+     |
                 sub (x2, fully differential): VOP - VON = 2 (VIN - VDAC)|
IBIAS - bias -+- v2d_bias (TRIM[4:0]) - IBT                             |
              |        v2d: pair -> two 8-stage lines, UP early, DN late |
              +- 10 uA units - vdl_bias: replica pair on T8, T9          |
                    slow and fast currents - vdl: 9 lead stages          |
                                        + 48 stages with dcmp -- FT[47:0]|
CLK (8 x fs) - adc_timing - phases, CAPC, CAPF    adc_encoder <----------+
                                                  D[7:0], OVR, DV
```

D = clamp(32 C + F - 8, 0, 255), where C counts the coarse comparators that
fired and F counts the delay comparators at which the UP edge still led.

## Results

Every figure below is from the schematic (no block is drawn yet), simulated by
the sign-off run `signoff run signoff/adc.toml` (signoff 1.6c) of 2026-12-20 in
this project's CI script on a clean clone; the tables it wrote are in
build/signoff/adc/spec/. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V,
-40 C) and ff_hot (1.32 V, 105 C).

| row | limit | result | status |
|---|---|---|---|
| Typical ramp before trim, INL after endpoint fit (ramp_tt) | within 1 LSB | 2 LSB; every code within 1 LSB of the ideal transfer, located DNL 0.62 LSB, no missing code | missed |
| Power, typical ramp (ramp_tt) | at most 3.0 mW | 2.62 mW (VDD, references, IBIAS and CLK, with the timing logic's transistor run) | met |
| Typical ramp: output codes against the located transfer (project row) | 0 | 0 | met |
| One conversion at the centre of each coarse bin, tt (project row) | within 1 LSB | every coarse code right, fine codes 0 to 2 LSB low | missed (2 LSB) |
| Ramp after trim at every corner: DNL, missing codes, monotonic | 0.75 LSB, 0, 0 | not in CI (about 800 core-minutes); `make ramp-corners` | open |
| Comparator offset sigma, T8, 30 samples (cmp_offset) | at most 7 mV | 4.32 mV; T2 3.37 mV, T14 4.20 mV | met |
| Comparator offset mean +- 3 sigma, T2, T8, T14, every corner (project rows) | within 19 mV | -15.7 to 14.3 mV | met |
| Subtractor error 15 ns after the DAC switches, ss_cold (sub_settle) | at most 1.5 mV | 0.026 mV | met |
| Subtractor output at zero residue (project row) | within 3 mV | 0.12 to 2.97 mV | met |
| Op-amp phase margin, amplify loop (opamp_lg) | at least 55 deg | 58.4 to 62.7 deg | met |
| Op-amp common-mode loop phase margin (opamp_lg) | at least 55 deg | 59.5 to 60.2 deg | met |
| Start-up: phases running, switch boosted, subtractor common mode within 2 mV (startup) | at most 1000 ns | 301, 351, 401 ns at tt, ss_cold, ff_hot (`signoff sim` after the run, which stopped at tt before the step cap) | met |
| V2D delay difference from its best-fit line, in vernier steps (v2d_lin) | at most 0.5 LSB | 0.54 to 0.60 LSB | missed |
| V2D gain against the vernier step at code 16 (project row) | 0.9 to 1.1 | 0.906 to 1.062 | met |
| Trim margin (project row) | at least 1 code | -1 at tt (no code within 0.75 %), 10 and 8 at ss_cold and ff_hot | missed |
| Sampling switch stress (project row) | at most 1.32 V | 1.3256 V at ff_hot | missed |
| DAC switch resistance (project row) | at most 1 kohm | 549 to 625 ohm | met |
| Model, logic bench and flow rows | | not built yet | open |

The whole converter converts within 1 LSB of the ideal transfer over the
typical ramp, through the transistor comparators, DAC, subtractor, V2D, vernier
and the timing logic and encoder in co-simulation. The V2D lines and the vernier
now track: the ratio of delay gain to vernier step at code 16 stays within 0.91
to 1.06 over the three corners, against 1.12 to 1.92 before. The open rows, with
their reasons, are in signoff/pending.

## Ports

| pin | direction | function |
|---|---|---|
| VIN | in | input, 0.2 to 1.0 V single-ended (LSB 3.125 mV) |
| VREFP, VREFN | in | ladder references, 1.0 V and 0.2 V |
| IBIAS | in | 10 uA into the IP |
| CLK | in | 8 x fs (160 MHz for 20 MS/s), 50 % duty |
| RST_N | in | asynchronous reset of the timing logic and encoder, active low |
| MODE | in | 0: 20 MS/s schedule (MODE = 1 has no schedule of its own yet) |
| TRIM[4:0] | in | static V2D bias trim; 10000 is the code before trim |
| D[7:0] | out | output code, valid while DV is high |
| OVR | out | D was clamped to 0 or 255 |
| DV | out | one CLK cycle a conversion |
| CT[6:0], FT[47:0], CAPC, CAPF | out of the analog top | thermometer codes and their capture strobes, into adc_encoder |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Conversion timing

The conversion takes 50 ns (eight CLK cycles). Times are from the start of track.

| t (ns) | event |
|---|---|
| 0 | track: sampling switch on, comparator and subtractor caps on VIN, subtractor in reset |
| 9.4 | sample: comparator-side and subtractor reset switches open (PHE), then the sampling switch (PHS, a delay gate later) |
| 10.2 | comparator caps move to their ladder taps (PHR) |
| 15.6 | latch strobe (STB); decisions held until the next track |
| 18.75 | DAC enable (EN): the selected odd tap drives the sampled node |
| 25.0 | LAUNCH falls; PRE clears every stage of the V2D lines and the vernier, and precharges every delay comparator, at once |
| 34.4 | PRE ends |
| 37.5 | LAUNCH rises: both V2D edges start |
| 43.75 | CT captured by the encoder (CAPC) |
| 56.25 | FT captured (CAPF), D registered; DV high for one CLK cycle |

## Using it

The project needs `signoff`, the sign-off command installed on this machine. Only
a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
failing item is listed in signoff/pending.

On a fresh machine two commands do the set-up and the work:

```
make convert    # installs numpy, builds everything, converts codes 127 and 128 at the typical corner (about 12 minutes on 2 cores)
make test       # installs the Python packages, builds, and runs the tests of the measurement code and the converter reader
```

`make convert` prints each conversion with its ideal code and error, ends with a
line that says whether every code is within 1 LSB, and exits 1 when one is not.

| target | what it runs | time on 8 cores |
|---|---|---|
| `make ramp` | the whole typical ramp, outside signoff | about 25 minutes |
| `make reference` | the CI solver setting against a tight reference at tt, ss_cold and ff_hot | about 1 hour a corner |
| `make ramp-corners` | the ramp after trim at every corner (benches/long/long.toml), too long for CI | several hours |
| `make signoff` | `signoff run` on signoff/adc.toml and signoff/v2d.toml | about 80 minutes |

CI (.ci/run) installs what it needs, runs `make test`, then both sign-off
configurations side by side, and prints signoff/pending.

## Simulation time

A whole-converter conversion costs about 290 s of one core at the CI setting
(reltol 1e-3, trtol 1, 50 ps maximum step, KLU), measured by ramp_tt (286.7 s)
and bins (296.7 s) in the sign-off run above, with the timing logic and the
encoder in one Icarus co-simulation. The tight reference setting (reltol 1e-4,
20 ps) costs about 2.2 times as much. The whole CI script took 83.4 minutes of
wall time and 447 core-minutes on this machine's 8 cores in that run, with the
two configurations one after the other. They now run side by side, and the
coarse-bin bench runs in four pieces instead of two. The ramp after trim at
every corner is left out of CI because it would add about 800 core-minutes.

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

A real-number, timed SystemVerilog model (model/) runs the same timing logic
and encoder RTL as the transistor converter. Its parameters come from block
simulations that its bench makes at the same corner, and it shows what
comparator offsets, the vernier's step mismatch and the V2D offset do to the
whole converter over 30 fixed-seed dies. The timing logic and encoder go
through the kit's stock OpenROAD flow (flow/). The datasheet is
doc/datasheet.md.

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

The figures below come from sign-off runs (`signoff run signoff/adc.toml` and
`signoff run signoff/v2d.toml`, signoff 1.6c) made by this project's CI script on
clean clones, and name their run: **A** is the run of commit 22a71b3 on
2026-12-21, **B** the run of commit 0e99480 on 2026-12-20, for rows whose
circuit and bench have not changed since. The tables each run wrote are in
build/signoff/adc/spec/ and build/signoff/v2d/spec/. The V2D is simulated from its
extracted layout, every other block from its schematic with wire estimates, and
the model from its parameters, which its bench takes from block simulations in
the same run and corner. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V,
-40 C) and ff_hot (1.32 V, 105 C).

| row | limit | result | source, run | status |
|---|---|---|---|---|
| Typical ramp before trim, INL after endpoint fit (ramp_tt) | within 1 LSB | 1 LSB; located DNL 0.39 LSB, no missing code, every code within 1 LSB of its ideal | schematic with extracted V2D, B (in A the bench reached its time limit) | met |
| Power, typical ramp (ramp_tt) | at most 3.0 mW | 2.67 mW (VDD, references, IBIAS and CLK, with the timing logic's transistor run, before the 40 MS/s decode) | schematic, B | met |
| Model against the transistors on the typical ramp (model_agreement_tt) | within 1 LSB | not measured yet: in A the ramp reached its time limit; the model part alone, on the ideal codes, read 1 LSB | model and schematic | not measured |
| Typical ramp: output codes against the located transfer (project row) | 0 | 3 codes, each 0.09 to 0.13 LSB past a transition, lost to the delay comparator's offset | schematic, B | missed |
| One conversion at the centre of each coarse bin, tt (project row) | within 1 LSB | 1 LSB; every coarse code right | schematic, B | met |
| Ramp after trim at every corner: DNL, missing codes, monotonic (`make ramp-corners`, not in CI) | 0.75 LSB, 0, 0 | ss_cold (trim code 21): 0.98 LSB, 0, 0; ff_hot (trim code 26): 0.80 LSB, 0, 2 steps down; tt after trim not run | schematic, commits 5938455 and 790a48d, five trim codes from today's circuit | missed |
| Model SNDR, the specification's die after trim, 1 MHz tone (model_sndr) | at least 44 dB | MODEL_SNDR | model, A | missed at ss_cold |
| Model SNDR over 30 fixed-seed dies, median and worst (project rows) | at least 44 dB | MODEL_DIES | model, A | missed |
| Model full-range INL and DNL, nominal die, tt | | MODEL_INL | model, A | printed |
| Model coarse thresholds from the flash's run, largest error (project row) | at most 19 mV | 2.49 mV | schematic, design run of 90241e4 | met |
| Logic bench failures and unknown outputs after reset (logic_bench, logic_reset) | 0, 0 | 0, 0 (2,449 conversions checked, both modes) | RTL around the ideal model, A | met |
| Logic routed: violations; setup and hold slack at slow and fast Liberty, 5 % derate | 0; at least 0 ns | 0; setup 0.118 and 0.631 ns, hold 0.283 and 0.087 ns | routed layout with extracted parasitics, A | met |
| Comparator offset sigma, T8, 30 samples (cmp_offset) | at most 7 mV | 3.71 mV; T2 3.89 mV, T14 3.59 mV | schematic, B | met |
| Comparator offset mean +- 3 sigma, T2, T8, T14, every corner (project rows) | within 19 mV | -15.7 to 11.9 mV | schematic, B | met |
| Subtractor error 15 ns after the DAC switches, ss_cold (sub_settle) | at most 1.5 mV | 0.018 mV | schematic, A | met |
| Subtractor output at zero residue (project row) | within 3 mV | 0.11 to 2.99 mV | schematic, A (ss_cold) and B | met |
| Op-amp phase margin, amplify loop (opamp_lg) | at least 55 deg | 55.7 to 59.7 deg | schematic, A | met |
| Op-amp common-mode loop phase margin (opamp_lg) | at least 55 deg | 59.1 to 60.3 deg | schematic, A | met |
| Start-up over 28 conversions, the last three within 2 mV (startup) | at most 1000 ns | 301 and 351 ns at tt and ss_cold | schematic, design runs (tt before the 40 MS/s decode, ss_cold with it) | met |
| V2D delay difference from its best-fit line, in vernier steps, at 600 mV and at the subtractor's settled common mode (v2d_lin) | at most 0.5 LSB | 0.26, 0.64 and 0.16 LSB at tt, ss_cold, ff_hot | extracted, A | missed at ss_cold |
| The same in the V2D's own configuration (signoff/v2d.toml) | at most 0.5 LSB | 0.26, 0.64 and 0.16 LSB | extracted, A | missed at ss_cold |
| V2D layout: DRC, LVS, extraction (signoff/v2d.toml) | clean, matched | no violation; devices and ports match; 3,688 um2 | layout, A | met |
| V2D gain against the vernier step at code 16 (project row) | 0.9 to 1.1 | 0.947 to 0.972 | extracted, A | met |
| Trim margin (project row) | at least 1 code | 11 to 13 codes (codes 20, 18, 20; 20, 18, 22 at the subtractor's common mode) | extracted, A | met |
| Sampling switch stress (project row) | at most 1.32 V | 1.185 to 1.300 V | schematic, B | met |
| DAC switch resistance (project row) | at most 1 kohm | 549 to 625 ohm | schematic, B | met |
| Vernier step sigma a stage, 30 samples (project rows) | at most 0.5 ps | 6.9 to 15.5 ps (stage to stage 5.4 to 9.5 ps); three sizing attempts, best 3.09 ps on an unusable step | schematic, B | out of reach |
| Delay-comparator offset sigma, 30 samples (project row) | at most 1.0 ps | 2.2 to 6.2 ps; three sizing attempts, best 2.13 ps at tt | schematic, B | out of reach |
| V2D offset sigma, 30 samples (project row) | at most 0.21 LSB | 5.0 to 6.4 LSB; three sizing attempts, best 4.17 LSB extracted | extracted, B and design runs | out of reach |

Run A did not finish inside this work's time: under the machine's load the
typical ramp and start-up reached their time limits, and the bins, mismatch
and fault runs had not ended when the figures above were read (see Simulation
time). The rows marked with a design run were run alone with `signoff sim`.

The whole converter converts the typical ramp within 1 LSB of the ideal
transfer, through the transistor comparators, DAC, subtractor, drawn V2D,
vernier and the timing logic and encoder in co-simulation. Every whole-converter
run starts the subtractor's common-mode loop where it settles at its corner
(doc/notes/converter-settled-start.md), and trim code 16 is centred for the
618 mV of common mode that the V2D sees there (doc/notes/v2d-trim-centre.md).
The V2D and the vernier track: the ratio of delay gain to vernier step at code
16 stays within 0.9 to 1.1 over the three corners.

The model converts a 1.035 MHz tone (53 cycles in 1,024 samples) near full
scale after its own trim search. With each corner's delay gain, vernier step,
V2D nonlinearity, one fixed-seed draw of every comparator offset and the noise
estimated with .noise, it reaches 44 dB at tt but not at ss_cold: the delay
comparators' offset spread and the V2D's jitter estimate take most of the
budget (doc/notes/model-sndr-budget.md). Over 30 fixed-seed dies that draw every
measured mismatch, the median SNDR is near 25 dB and almost no die can be
trimmed: the vernier's step mismatch walks the fine thresholds by several LSB,
its common part exceeds the trim range, and the V2D's offset exceeds the
redundancy. This is what the rebuilt fine converter must move.

The ramp after trim ran outside CI with `make ramp-corners` at ss_cold (circuit
of commit 5938455, trim code 21) and at ff_hot (commit 790a48d, trim code 26),
both with the earlier v2d_bias fixed part of 3.3 um, which the trim search
offsets by about five codes. Neither missed a code. The located DNL was 0.98 and
0.80 LSB, both at the 0.6 V coarse step, and ff_hot stepped down twice there.
The fine count sits 0.6 to 0.8 LSB high in every bin, and the residue chain on
which the trim search runs reads the coarse step about one code apart from the
whole converter (doc/notes/converter-upper-bins.md).

The mismatch runs show that the vernier, its comparators and the V2D's mirrors
are far from their matching targets, and three sizing attempts for each are
recorded in doc/mismatch.md, with the analysis of what the targets would need.
The crossed corners of every block bench are in doc/crossed-corners.md. The open
rows, with their reasons, are in signoff/pending.

## Ports

| pin | direction | function |
|---|---|---|
| VIN | in | input, 0.2 to 1.0 V single-ended (LSB 3.125 mV) |
| VREFP, VREFN | in | ladder references, 1.0 V and 0.2 V |
| IBIAS | in | 10 uA into the IP |
| CLK | in | 8 x fs (160 MHz for 20 MS/s, 320 MHz for 40 MS/s), 50 % duty |
| RST_N | in | asynchronous reset of the timing logic and encoder, active low; may be released at any phase of CLK |
| MODE | in | 0: 20 MS/s from a 160 MHz CLK; 1: 40 MS/s from a 320 MHz CLK; taken at the CLK edge that starts a conversion, steady from 1 ns before to 0.5 ns after it |
| TRIM[4:0] | in | static V2D bias trim; 10000 is the code before trim |
| D[7:0] | out | output code, valid while DV is high |
| OVR | out | D was clamped to 0 or 255 |
| DV | out | one CLK cycle a conversion; the first DV after reset carries no sample |
| CT[6:0], FT[47:0], CAPC, CAPF | out of the analog top | thermometer codes and their capture strobes, into adc_encoder |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Conversion timing

A conversion takes eight CLK cycles: 50 ns at MODE = 0 and 25 ns at MODE = 1.
Times are from the start of track.

| event | MODE = 0 (ns) | MODE = 1 (ns) |
|---|---|---|
| track: sampling switch on, comparator and subtractor caps on VIN, subtractor in reset | 0 | 0 |
| sample: comparator-side and subtractor reset switches open (PHE), then the sampling switch (PHS, a delay gate later) | 9.4 | 3.1 |
| comparator caps move to their ladder taps (PHR) | 10.2 | 3.9 |
| latch strobe (STB); decisions held until the next track | 15.6 | 6.25 |
| DAC enable (EN): the selected odd tap drives the sampled node | 18.75 | 9.4 |
| LAUNCH falls and PRE starts | 25.0 | 17.2 |
| PRE ends | 34.4 | 20.3 |
| LAUNCH rises: both V2D edges start | 37.5 | 21.9 |
| CT captured by the encoder (CAPC) | 43.75 | 18.75 |
| FT captured (CAPF), D registered; DV high for one CLK cycle | 56.25 | 40.6 |

D is registered 46.9 ns after its sample at MODE = 0 (37.5 ns at MODE = 1),
during the next conversion. A change of MODE takes effect at the next
conversion boundary, and the conversion in progress ends on its old schedule.
After a change from 1 to 0 the last 40 MS/s conversion has only 9.4 ns from
launch to capture, so at ss_cold its code can be lost
(doc/notes/logic-mode40.md).

PRE precharges every delay comparator and pulls every stage output of the V2D
lines and the vernier low, at once. It does not reach a stage's starved node,
so a stage whose input is still high keeps its output up until that input
falls: the lines clear as a wave that follows LAUNCH's fall, about 85 ps a
stage at tt (eight vernier stages simulated at tt, doc/notes/vdl-pre-wave.md),
and are clear well before LAUNCH rises. A PRE device on every starved node is
open in signoff/pending.

## Using it

The project needs these tools on the machine: GNU make, Python 3 with pip (or
python3-venv), ngspice 45, xschem, Magic, netgen, KLayout, Yosys (with its
built-in read_slang), Icarus Verilog, OpenROAD with the stock flow in
$FLOW_HOME, the IHP SG13G2 kit in $PDK_ROOT, and `signoff`, the sign-off command
installed on this machine. `make setup` installs the Python packages (pytest,
numpy, klayout, matplotlib). Only a run whose last line is SIGNOFF PASS is
signed off; SIGNOFF OPEN means that every failing item is listed in
signoff/pending.

On a fresh machine two commands do the set-up and the work:

```
make convert    # installs the Python packages, builds everything, draws and extracts the V2D, converts codes 127 and 128 at the typical corner (10 to 30 minutes on 2 cores)
make test       # installs the Python packages, builds, and runs the tests of the measurement code, the model, the converter reader and the views
```

`make convert` prints each conversion with its ideal code and error, ends with a
line that says whether every code is within 1 LSB, and exits 1 when one is not.
On a clean clone of commit 0e99480 on 2026-12-20 it read 127 for code 127 and
129 for code 128, said that every code is within 1 LSB, and exited 0 after 28
minutes, while the sign-off run below shared the machine.

| target | what it runs | time on 8 cores |
|---|---|---|
| `make layout` | draws the V2D (build/layout/v2d.gds) | seconds |
| `make extract` | the drawn V2D's extracted netlist (build/extracted/v2d.spice), for runs outside signoff | seconds |
| `make ramp` | the whole typical ramp, outside signoff | about 30 minutes |
| `make reference` | the CI solver setting against a tight reference at tt, ss_cold and ff_hot | about 1 hour a corner |
| `make ramp-corners` | the ramp after trim at every corner (benches/long/long.toml), too long for CI | several hours |
| `make signoff` | `signoff run` on signoff/adc.toml and signoff/v2d.toml | about 75 minutes |
| `make model-check` | compiles the model and converts every code centre of the ideal die | seconds |
| `make logic-bench` | the logic's self-checking bench and reset test around the model | under a minute |
| `make flow` | adc_timing and adc_encoder through the stock OpenROAD flow, with the slacks | about 5 minutes |
| `make views` | the prefixed netlist and the xschem symbols for integration (build/views) | seconds |
| `make datasheet RUN=DIR` | doc/datasheet.md and its plots from the sign-off run in DIR/build | a minute |

CI (.ci/run) installs what it needs, runs `make test` and `make layout`, then
both sign-off configurations side by side, and prints signoff/pending.

## Simulation time

A whole-converter conversion costs about 240 to 290 s of one core at the CI
setting (reltol 1e-3, trtol 1, 50 ps maximum step and 10 ps inside the race
windows, KLU), with the timing logic and the encoder in one Icarus co-simulation.
The reference setting (reltol 1e-4, 5 ps inside the race windows) costs about
twice as much; the comparison is in doc/notes/converter-timing-accuracy.md. The
model bench costs about 30 core-minutes a corner, nearly all of it in its block
simulations (the model itself takes about 3 minutes for the tone, the trim
searches and 30 dies).

The last whole CI run on a clean clone (run A, commit 22a71b3, on this
machine's 8 cores, `nproc` 8) ran both sign-off configurations side by side
with about 30 simulations at once. The V2D's configuration ended after 51
minutes (SIGNOFF OPEN). The converter's configuration was still running after
95 minutes, when the figures above were read: the typical ramp reached its
88-minute limit and start-up its 60-minute limit at every corner, because each
process got about a third of a core. Its CPU and wall time were not measured to
the end. After it, the CI load was cut and the limits widened (the commit after
22a71b3): v2d_lin runs its linearity alone in CI (its gain sweep is
`make v2d-gain`), the model bench takes six mismatch samples, the model's
circuit fault reruns a flash-only bench, the vernier decks keep their short
runs, and the V2D's configuration runs at a lower priority. That whole CI has
not been run in this state, so its time is not measured. From the runs above it
is estimated at about 600 core-minutes, past the specification's aim of 240
core-minutes and close to the 90-minute rule (signoff/pending, ci-cpu). The ramp
after trim at every corner is left out of CI because it would add about 200
core-minutes a corner.

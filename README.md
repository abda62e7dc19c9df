# miyo-vernier

miyo-vernier is an 8-bit, 20 MS/s subranging ADC hard IP for the pulse-amplitude
channel of an industrial time-of-flight lidar receiver, on IHP SG13G2 (sg13_lv
devices) at 1.2 V. A 3-bit flash resolves the coarse bits. The residue, amplified by
2 in a switched-capacitor subtractor, drives a differential voltage-to-delay
converter (V2D) whose interleaved N-blocks and P-blocks speed one line and slow the
other. A vernier delay line with 48 delay comparators quantizes the delay
difference into the fine bits. The fine range spans 1.5 coarse steps, so digital
correction absorbs coarse errors of up to +-25 mV, and a 5-bit trim sets the V2D's
bias current so that its delay gain matches the vernier step.

## Block diagram

```
VIN -[bootsw]-+- 7 x cmp (Cc on VS, then on tap T2k+2) -- CT[6:0] ---------+
              |        thresholds 0.3 ... 0.9 V                          |
              |  ladder (16 x rppd, VREFN ... VREFP) -- odd taps --+     |
              |                                     dac_sel (XOR) |     |
              +- VS = Cs+ bottom plate <--- selected tap (EN) -----+     |
                 sub (x2, fully differential): VOP - VON = 2 (VIN - VDAC)|
IBIAS - bias -+- v2d_bias (TRIM[4:0]) - IBT                             |
              |                     v2d: UP edge early, DN late          |
              +- VBN, VBP (untrimmed) - vdl: 24 lead stages             |
                                        + 48 stages with dcmp -- FT[47:0]|
CLK (8 x fs) - adc_timing - phases, CAPC, CAPF    adc_encoder <----------+
                                                  D[7:0], OVR, DV
```

D = clamp(32 C + F - 8, 0, 255), where C counts the coarse comparators that
fired and F counts the delay comparators at which the UP edge still led.

## Results

Every figure below is from the schematic (no block is drawn yet), simulated by
the sign-off run `signoff run signoff/adc.toml` (signoff 1.6c) of 2026-12-19 on a
clean clone of this project, in its CI script; the tables it wrote are in
build/signoff/adc/spec/. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V,
-40 C) and ff_hot (1.32 V, 105 C).

| row | limit | result | status |
|---|---|---|---|
| Comparator offset sigma, 30 samples (cmp_offset) | at most 7 mV | 4.76 mV at tt | met |
| Comparator offset mean +- 3 sigma (project row) | within 19 mV | -16.6 to 14.7 mV, worst at ff_hot | met |
| Subtractor error 15 ns after the DAC switches, ss_cold (sub_settle) | at most 1.5 mV | 0.011 mV; gain error 0.32 mV | met |
| Op-amp phase margin, amplify loop (opamp_lg) | at least 55 deg | 65.2 to 66.6 deg | met |
| Op-amp common-mode loop phase margin (opamp_lg) | at least 55 deg | 59.7 deg at tt, worst | met |
| Start-up: phases running, switch boosted, subtractor common mode settled (startup) | at most 1000 ns | 440 ns at every corner | met |
| V2D delay difference from its best-fit line (v2d_lin) | at most 0.5 LSB | 0.19, 0.23, 0.14 LSB at tt, ss_cold, ff_hot | met on the schematic |
| One conversion at the centre of each coarse bin, tt (project row) | within 1 LSB | every coarse code right, fine codes 1 to 2 LSB high | missed (2 LSB) |
| Typical ramp before trim, INL (ramp_tt) | within 1 LSB | not measured: the bench ran out of its 90 minutes | open |
| Power, typical ramp (ramp_tt) | at most 3.0 mW | not measured (same run); 0.94 mW at ss_cold from the ramp bench | open |
| Ramp after trim: DNL, missing codes, monotonic (ramp) | 0.75 LSB, 0, 0 | ss_cold (trim 5): DNL 2.35 LSB, no missing code, 12 steps down, INL 3 LSB; tt and ff_hot ran out of time | missed |
| Model, logic bench and flow rows | | not built yet | open |

The whole converter converts: at tt every coarse bin gives its right coarse code
through the transistor comparators, DAC, subtractor, V2D, vernier and the
encoder in co-simulation. The fine codes scatter by several LSB from one
conversion to the next in the whole-converter runs, while the residue chain run
at a tighter tolerance is smooth; the notes on the converter's timing accuracy
give what is known. The open rows, with their reasons, are in signoff/pending.

## Simulation time

A whole conversion costs 185 s of one core at ss_cold (the ramp bench's
`cpu_s_per_conversion`, sign-off run above, with 15 simulations sharing 8
cores), at reltol 1e-3 with the KLU solver. The ramp runs in four pieces side by
side, each after one warm-up conversion. The residue-chain trim search costs
about 10 minutes a trim code. A whole sign-off run takes about 100 minutes on 8
cores, bounded by the ramp bench's 100 minutes.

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
| 25.0 | LAUNCH falls: both delay lines clear and the delay comparators precharge |
| 37.5 | LAUNCH rises: both V2D edges start |
| 43.75 | CT captured by the encoder (CAPC) |
| 56.25 | FT captured (CAPF), D registered; DV high for one CLK cycle |

## Using it

The project needs `signoff`, the sign-off command installed on this machine. Only
a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
failing item is listed in signoff/pending.

On a fresh machine two commands do the set-up and the work:

```
make convert    # builds everything and runs eight conversions (codes 124 to 131) at the typical corner, printing the codes
make test       # installs the Python packages, builds, and runs the tests of the measurement code
```

`make ramp` runs the whole typical ramp outside signoff, and
`signoff run signoff/adc.toml` runs every bench at every corner (CI does both of
the README's commands' work and then this).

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

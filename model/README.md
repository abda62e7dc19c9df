# Real-number model

The model is a timed, real-number SystemVerilog description of the analog part
of miyo-vernier. It runs in Icarus Verilog (`iverilog -g2012`) together with the
project's own timing logic and encoder (rtl/adc_timing.sv and rtl/adc_encoder.sv,
never copied), so its phases, captures and latency are those of the RTL. The
parameters of one die come from a plain text file, and the Python package
`model` turns the block statistics of a corner into such files, runs the model
and measures SNDR, INL and DNL.

## Interface

### miyo_analog (model/miyo_analog.sv)

| port | direction | type | function |
|---|---|---|---|
| vin | in | `var real` | input voltage (V) |
| trim | in | `logic [4:0]` | V2D bias trim code |
| phe | in | `logic` | track, the sample is taken on its fall |
| stb | in | `logic` | coarse latch strobe, decisions on its rise |
| en | in | `logic` | DAC enable, the residue is valid from its rise |
| pre | in | `logic` | clears FT while high |
| launch | in | `logic` | the V2D edges leave on its rise |
| ct | out | `logic [6:0]` | coarse thermometer code |
| ft | out | `logic [47:0]` | fine thermometer code |

Icarus 13 takes the `input var real` port as declared.

| plusarg | default | function |
|---|---|---|
| `+die=PATH` | ideal die | die file |
| `+seed=N` | 1 | seed of the noise draws (sample noise, residue noise, jitter) |

### miyo_model (model/miyo_model.sv)

miyo_analog, adc_timing and adc_encoder together. Ports: `clk`, `rst_n`,
`mode`, `trim[4:0]`, `vin` (real) in, and `d[7:0]`, `ovr`, `dv` out, as on
the IP.

### tb_model (model/tb_model.sv)

The testbench drives CLK at 160 MHz (320 MHz with `+mode=1`), releases RST_N
at 10.1 ns, applies one input voltage a conversion from a file and writes one
line a conversion. Each input is applied at the rise of PHE, so it is
sampled at the next fall of PHE.

| plusarg | function |
|---|---|
| `+vin=PATH` | input voltages, one a line (V) |
| `+out=PATH` | output, one line a conversion: `vin d ovr` |
| `+trim=N` | trim code, default 16 |
| `+mode=N` | MODE, default 0 |
| `+die=PATH`, `+seed=N` | passed to miyo_analog |

The testbench tags every sample with its index and matches each D to its
input by the index that miyo_analog launched into the vernier for the FT
that the encoder captured, so nothing assumes the latency. It prints the
latency it measured (`latency_ns` and `latency_conversions`) and fails
(`$fatal`) on a die file it cannot read, on a conversion that never gets a
D, or on an unknown output.

### Die file

One parameter a line, the name followed by its values, all in SI units.
Arrays sit on one line. A `#` starts a comment that runs to the end of the
line. Every parameter must appear exactly once, with the number of values in
the table, and an unknown name or a value that does not parse stops the run.

| name | values | meaning |
|---|---|---|
| sample_gain | 1 | gain of the sampling switch |
| sample_offset_v | 1 | offset added to the sample |
| sample_noise_v | 1 | rms noise of the sample |
| coarse_threshold_v | 7 | threshold of each coarse comparator, its offset included |
| dac_tap_v | 8 | DAC voltage for C = 0 ... 7 |
| residue_gain | 1 | subtractor gain |
| residue_offset_v | 1 | subtractor output offset |
| residue_noise_v | 1 | rms noise of the residue |
| trim_codes | n (1 to 32) | trim codes at which the V2D gain is given, rising |
| kd_s_per_v | n | V2D gain at each of those codes (s/V) |
| lin_vd_v | m (1 to 64) | V2D inputs at which its nonlinearity is given, rising |
| lin_err_s | m | V2D delay error from its line at each of those inputs |
| v2d_offset_s | 1 | V2D offset |
| v2d_jitter_s | 1 | rms jitter of the lead |
| zero_lead_s | 1 | lead at zero residue (the lead stages) |
| step_s | 48 | step of each vernier stage |
| dcmp_offset_s | 48 | offset of each delay comparator |
| stage_delay_s | 1 | delay of one vernier stage |
| launch_delay_s | 1 | delay from LAUNCH to the first vernier stage (V2D and lead stages) |

The ideal die, which the model uses without `+die`, has a sample gain of 1,
thresholds at 0.3, 0.4 ... 0.9 V, taps at 0.25 + 0.1 C V, a residue gain of 2,
a V2D gain of 15 ps / 6.25 mV at every code, steps of 15 ps, a zero lead of
360 ps, a stage delay of 100 ps, a launch delay of 1.6 ns, and no offset,
nonlinearity or noise.

### Model equations

For each conversion, with the names of the die file:

| step | time | equation |
|---|---|---|
| sample | PHE falls | vs = sample_gain vin + sample_offset_v + noise |
| coarse | STB rises | ct[k] = vs > coarse_threshold_v[k] |
| residue | EN rises | vd = residue_gain (vs - dac_tap_v[C]) + residue_offset_v + noise, C = ones in ct |
| V2D | LAUNCH rises | lead0 = kd(trim) vd + nl(vd) + v2d_offset_s + zero_lead_s + jitter |
| vernier | stage i settles | lead_i = lead0 - (step_s[0] + ... + step_s[i-1]), ft[i-1] = lead_i > dcmp_offset_s[i-1] |

kd(trim) and nl(vd) are piecewise-linear interpolations of kd_s_per_v over
trim_codes and of lin_err_s over lin_vd_v, held at their end values outside
the given range. Stage i settles at launch_delay_s + i stage_delay_s after
LAUNCH rises. A capture before then reads the value that PRE left (0), and
PRE clears every FT bit and cancels the race in flight. The residue holds
from EN until the next sample, and a launch with no residue since the last
sample uses vd = residue_offset_v.

### Python package `model`

All quantities are in SI units.

| call | returns |
|---|---|
| `Statistics.read(path)` | the block statistics of a corner from a JSON file, checked |
| `nominal_die(stats, noise=False)` | a die of every mean, nothing drawn |
| `spec_die(stats, seed, noise=True)` | the corner's gain, step and nonlinearity, with one draw of every coarse and delay comparator offset |
| `mismatch_die(stats, seed, noise=True)` | a whole die: comparator offsets, each stage's step, the V2D offset |
| `ideal_die()` | the ideal die |
| `write_die(die, path)`, `read_die(path)` | a die file |
| `simulate(die, vins, trim, folder, seed=1)` | the codes, one per input |
| `trim_search(die, folder)` | `(code, step)`, step being the move of F between residues of +50 and -50 mV |
| `tone(die, trim, folder)` | `(sndr_db, codes)` |
| `full_range(die, trim, folder)` | `(inl_lsb, dnl_lsb, inl, dnl)`, per-code arrays |
| `dies(stats, count=30, folder)` | one SNDR per die |

A die is a dict with the names of the die file as keys. The statistics file
has the keys below (every figure is a mean unless its name says sigma).

```
{"corner": str, "source": str,
 "sample": {"gain", "offset_v", "noise_v"},
 "coarse": {"threshold_v": [7], "offset_sigma_v": [7]},
 "dac_tap_v": [8],
 "residue": {"gain", "offset_v", "noise_v"},
 "v2d": {"trim_codes": [n], "kd_s_per_v": [n], "lin_vd_v": [m], "lin_err_s": [m],
         "offset_s", "offset_sigma_s", "jitter_s"},
 "vernier": {"step_s", "stage_delay_s", "zero_lead_s", "local_sigma_s", "common_sigma",
             "launch_delay_s" (optional, default 0)},
 "dcmp": {"offset_s", "offset_sigma_s"}}
```

common_sigma is a fraction of the step, every other sigma is absolute.

## Measurements

| figure | how it is made |
|---|---|
| trim | The trim search of meas/trimsearch.py runs on the model as it runs on the residue chain. With the coarse comparators forced to 3 and then to 4, a 0.6 V input gives residues of +50 and -50 mV, and F is averaged over 32 inputs spread over one LSB, which locates it to 1/32 of a code. The search stops when F moves by 32 +- 0.25, and a code at either end of the range is a failure. A run where F reaches 0 or 48 has no usable step. |
| tone | 1024 conversions of a 53-cycle sine (1.035 MHz at 20 MS/s), 0.6 V +- 127 LSB, coherent, so no window is used. SNDR, SFDR and ENOB come from meas/spectrum.py, which rejects a record whose tone leaks into its neighbouring bins. |
| full range | A ramp from 4 LSB below to 4 LSB above the input range, 8 points an LSB by default. meas/fullrange.py locates each transition from the count of codes below it and gives INL after an endpoint fit and DNL against the average code width. |
| dies | Dies 1 to 30 from `mismatch_die`, each trimmed by the search and then converted with the tone. A die that the search cannot trim is converted at the code nearest the target and marked untrimmed. |

The ideal die reads 49.7 dB on the tone, and 0 LSB of INL and DNL on the ramp.
Every figure of the model says that it comes from the model, and the statistics
file says in `source` which block runs gave its parameters.

## Running it

You need Icarus Verilog 13 (`iverilog`, `vvp`) and numpy. `make model-check`
compiles the model and converts every code centre of the ideal die. The tests
of the model, the spectrum and the full-range code run with
`python3 -m pytest -q tests/test_model.py tests/test_spectrum.py tests/test_fullrange.py`.

From Python, with the statistics of a corner:

```python
from model import Statistics, spec_die, trim_search, tone

stats = Statistics.read("statistics.json")
die = spec_die(stats, seed=1)
code, step = trim_search(die, "run")
sndr_db, codes = tone(die, code, "run")
```

Every call compiles the testbench into its folder once, converts its whole
input list in one `vvp` run, writes the die, inputs, codes and log of that run
beside it, and prints its progress on stderr. A failed compile or run, or a
record that does not match its inputs, raises `ModelRunError`.

The model registers D 46.875 ns after the sample (7.5 CLK cycles at 20 MS/s),
during the track of the next conversion, and 37.5 ns after the sample
(12 CLK cycles, one sample in between) at 40 MS/s. The testbench measures this
in every run and prints it as `latency_ns`.

## Cost

At 20 MS/s, one conversion costs about 3 ms of CPU in Icarus, most of it in
the encoder's ones count, which runs again whenever an FT bit settles. On this
machine, shared with other runs, a tone took 2.7 to 3.4 s of CPU, a trim search
0.6 to 1.5 s, and 30 dies 128 s of one core (131 s of wall time), with the
statistics of tests/cases/model_stats_tt.json.

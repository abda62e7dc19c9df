# Model run cost is the encoder's ones count

The model first took 7.4 s of CPU for a tone of 2048 conversions and 3.0 s for
1024, more than the Icarus run of the analog model alone. With the FT
assignments removed the 1024 conversions took 0.56 s, so about 80 % of the run
is adc_encoder's continuous `sum`, which calls the 48-bit ones count again for
every FT bit that settles (up to 48 times a conversion).

The encoder is the product RTL and the model settles each stage at its own time
on purpose, so neither was changed. The tone was cut to 1024 conversions
(53 cycles) instead, which reads the ideal die's SNDR within 0.2 dB of the
quantisation limit, and every run converts its whole input list in one
Icarus process.

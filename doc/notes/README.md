# Design notes

Each note records one design failure met while the blocks were built: what
failed, the cause, and the fix (or that it is still open). Every figure in these
notes is from the schematic, simulated during design at the corner the note
names, either by `signoff sim signoff/adc.toml BENCH --corner CORNER` or by a
single-block ngspice run outside signoff. None of them is a sign-off figure; the
sign-off figures are in the README's results, with the run that made them.

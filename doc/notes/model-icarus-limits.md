# Model testbench and die reader on Icarus 13

Three constructs that compile in Icarus 13 did not do what the language says:

- `if ($isunknown({d, ovr}))` took its branch for a known value (the function
  itself returned 0 when printed), so the testbench stopped on the first code.
  The check is written as `(^{d, ovr}) === 1'bx`.
- `$sscanf(token, "%f", value)` read "2.O" as 2 and reported success, so a typo
  in a die file went through. The reader now accepts a token as a number only
  when it holds digits, signs, a point and an exponent, and stops otherwise.
- Associative arrays indexed by string (`int counts [string]`) and their
  `exists` method do not elaborate. The die reader numbers its parameters and
  keeps their counts in a plain array.

Each is covered in tests/test_model.py (a garbled die file must stop the run,
and every ideal code must come out).

# Model parameter reader in Icarus 13

Symptom: the first build of pll_model rejected its own parameter file. It read `corner_temp_c` as three tokens (`co`, `ne`, `_temp_c`), and once that was mended it took `vctrl_grid_v` for a one-value name.

Cause: Icarus 13 reads `"\r"` in a string literal as a plain `r`, so the tokenizer split words on every r. A `case` on a string variable compares the items as bit vectors of different widths and picks the wrong one, and comparing a queue element with a string in place stops vvp with an operand width error.

Fix: white space is matched by character code, names are compared in an `if` chain, and queue elements are copied into a string variable before any comparison. Functions return a value instead of using output arguments, which Icarus does not allow. tests/test_model_sim.py feeds the reader six broken files (a missing name, an unknown name, a short row, two values for a scalar, a falling grid, a fractional restart count) plus a garbled number and a missing file, and each must stop the run.

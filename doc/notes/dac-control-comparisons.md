# DAC: comparisons in the .control block

The first figure code in benches/dac.sp wrote `let step_min = step_min < step ? step_min : step`. ngspice reads `<` and `>` on a control line as redirection, so the line tried to read a file named `step` and the figures came out as 1e9 and -1e9.

The decks now compare with `lt`, `gt`, `le`, `ge` and `eq` inside `if` blocks. Note also that ngspice has no two-argument min() or max(), so the decks pick the worse of two values with an `if`, and use minimum() and maximum() only on whole vectors.

# Park start with a step on the other bank

## What failed

A park was required to start while the code of the same threshold on the other bank held. We ran the harness on
the THD -20 dB stream and DAC curve of a model bench run at the typical corner (`signoff sim signoff/fuspam.toml
model --corner tt`), with the lane script's plusargs. The last level update moved o0 by one code in the very cycle
in which e0 was parked, so the park of e0 was not found and its codes counted as off. The harness printed 6,923
words, the end of that park.

## Fix

The other bank's code may now move by one code when a park starts, and only a jump of more than one code on both
banks is taken as a move of the level loops. The same training gives 3,141 words, with all six parks found.

# DAC: bench over its CPU budget

The first dac bench stepped the codes with alterparam, reset and op, and bisected every trip point from scratch in 2 ns transients. It took about 12 s for the code sweep of one DAC alone, and 50 s for the whole bench, against 20 s a run.

We changed three things:

- The codes come from bench sources that decode one swept voltage, so a single DC sweep covers all 128 codes in about 3 s.
- The trip points are searched in the order 64, 127, 0, 96, 32, each range centred on the prediction from the points already found. This needs 32 short transients instead of 45, plus a second try for a search that runs to the edge of its range.
- The decks use KLU, which is about 15 % faster here and gives the same figures.

A run now takes about 15 s of CPU at tt. Most of it is device evaluation in the transients, so it grows with the strongarm netlist.

# DAC: bench over its CPU budget

The first dac bench stepped the codes with alterparam, reset and op, and bisected every trip point from scratch in 2 ns transients. It took about 12 s for the code sweep of one DAC alone, and 50 s for the whole bench, against 20 s a run.

We changed three things:

- The codes come from bench sources that decode one swept voltage, so a single DC sweep covers all 128 codes in about 3 s.
- The trip points are searched in the order 64, 127, 0, 96, 32, each range centred on the prediction from the points already found. This needs 32 short transients instead of 45, plus a second try for a search that runs to the edge of its range.
- The decks use KLU, which is about 15 % faster here and gives the same figures.

A run now takes about 15 s of CPU at tt. Most of it is device evaluation in the transients, so it grows with the strongarm netlist.

## Operating points, time step and search centre

With the strongarm's trim bank and both front ends in place a sample grew to about 87 CPU s at slow, and the planted DAC fault reruns all 30 samples. We profiled slow sample 1 with `rusage` after every analysis. Device evaluation takes about 87 % of the time, so CPU follows the Newton iterations (about 5.5 ms each).

| Analysis | Count | Iterations before | Iterations after |
|---|---|---|---|
| Operating point with the pads open | 1 | 424 | 213 |
| Code sweep, 128 points | 1 | 1,532 | 1,534 |
| Pad drive sweep, 161 points | 1 | 698 | 657 |
| Operating points of the trip-point transients | 32 | 7,412 | 6,413 |
| Trip-point transients | 32 | 5,515 (2,080 time points) | 3,401 (1,216 time points) |
| Total | | 15,581 | 12,218 |

Every operating point begins with a Newton pass that stops on a singular matrix. Dynamic gmin stepping then finds the point in 120 to 330 iterations. It slows down between about 5 and 1 µS, where steps fail and are retried smaller. Source stepping alone (gminsteps=0) needed about twice as many iterations and landed on a slightly different point. Larger gmin factors, true gmin stepping and rshunt were no faster.

We changed five things:

- noopiter skips the failing first pass.
- itl2=20 abandons a gmin step after 20 iterations instead of 50 and retries it smaller. On two samples this alone saved 11 and 23 % of all iterations (itl2=25 saved 16 % on a third), with the same figures.
- The clock's first edge is 20 ps after the operating point instead of 100 ps and the run ends at 0.32 ns, so the decision is still read 300 ps after the edge. At the same step this gave the same figures.
- The time step is capped at 16 ps. Before, ngspice capped it at 8 ps (the smaller of the print step and a fiftieth of the run), and nearly every time point sat on that cap. No trip point we compared moved by more than about one final bisection step.
- The code 127 search is centred on a pair gain of 1.0, which removed the repeated searches of the fast samples (see the note on the code 127 search centre).

The full runs of 10 samples a corner, with the same seeds:

| Corner | CPU s a sample, before | after | Iterations, sample 1, before | after |
|---|---|---|---|---|
| slow | 86.9 | 69.7 | 15,581 | 12,218 |
| tt | 90.1 | 69.0 | 17,199 | 11,801 |
| fast | 103.2 | 67.9 | 15,645 | 11,576 |

The machine's load average was 6 to 7 during the runs before and 2 to 7 during those after. The rows are met as before:

| Row | tt, before / after | slow, before / after | fast, before / after |
|---|---|---|---|
| dac_monotonic (mV) | 5.025 / 5.036 | 5.183 / 5.186 | 5.010 / 5.013 |
| dac_step (mV) | 5.954 / 5.945 | 6.251 / 6.244 | 5.868 / 5.867 |
| dac_span_low (mV) | -339.2 / -338.4 | -360.5 / -361.0 | -330.2 / -330.5 |
| dac_span_high (mV) | 340.5 / 340.0 | 360.8 / 360.4 | 331.2 / 331.4 |

Sample by sample the steps moved by at most 0.03 mV and the spans by at most 1.3 mV. The largest span change (fast sample 3) comes from the trip points at codes 0 and 64 of one instance, each of which moved by one final bisection step.

A 32 ps cap saved another 6 % with changes of the same size, and we kept 16 ps, twice the former step. Sweeping the codes in Gray order saved only 4 % of the code sweep and was not kept.

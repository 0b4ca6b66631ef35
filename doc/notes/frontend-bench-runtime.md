# Front end: bench run time

The first version of the frontend bench took 9 minutes at tt. It carried two copies of the channel ladder (one for an isolated pulse, one for the PRBS in cal) and ran the transient with a 2 ps step.

We now read the pulse response from an AC sweep of the PRBS path with `cal` cleared, and form the pulse in the post script (benches/frontend_pulse.py). Only one channel copy remains, and the transient uses a 10 ps maximum step. A run takes about 70 s. The pulse figures are therefore small-signal, and the CTLE's compression is reported separately as `ctle_thd_db`.

The sine copy of the front end keeps its slicers in precharge. When they were clocked, their kickback at 1 and 2 GHz was coherent with the sine and landed on the harmonics, so THD moved by up to 5 dB between runs.

## Operating points

With four front ends, each loaded by eight strongarms, the bench grew to 494 CPU s at the slow corner. A profile with `rusage` after each analysis showed where it went:

| Step at slow | CPU s | Newton iterations |
|---|---|---|
| Parse and subcircuit expansion | 20 | |
| Operating point | 31 | 520 |
| Return-loss sweep, 116 points, with its own operating point | 44 | 650 |
| Pulse-response sweep, 1000 points, with its own operating point | 60 | 650 |
| Transient, 1970 time points, with its own operating point | 367 | 653 + 6055 |

ngspice finds a fresh operating point for every analysis, so the bench searched four times, for about 145 CPU s. Every search began with a direct Newton try, which fails at every corner (a singular matrix in the first iteration, or 100 iterations without convergence), and went on to dynamic gmin stepping. Unlike in the lane, gmin stepping always converged here, but source stepping alone finds the same point, within the Newton tolerance, in fewer iterations:

| Corner | Cal set: gmin stepping, source stepping | Cal cleared: gmin stepping, source stepping |
|---|---|---|
| slow | 520, 341 (30 s, 15 s) | 650, 400 (39 s, 22 s) |
| tt | 645, 443 (32 s, 22 s) | 780, 438 (42 s, 24 s) |
| fast | 777, 630 (39 s, 31 s) | 637, 626 (31 s, 29 s) |

We changed three things:

- Every analysis searches by source stepping alone, set by `optran 0 0 1 0 10u 0`. Skipping the direct try while keeping gmin stepping made gmin stepping take two to four times as many iterations (1,854 instead of 520 at slow), so both go.
- The separate `op` is gone. The transient's first point is the same operating point, with cal set on the PRBS copy, and the common modes, CTLE power and tail currents are read there.
- The transient saves the 30 vectors that are measured instead of all 17,000 nodes and branches.

A failed search stops the run. ngspice would otherwise fall back to a transient operating point, and even a 100 µs one left the AC-coupled pads 8 mV above their operating point, because their common mode is set through the 100 nF blocks and the 4.1 kΩ centre tap and takes milliseconds to settle. A fallback to gmin stepping would need a second ngspice run, which a deck bench cannot make, because any ngspice error voids the run.

KLU ran the transient 17 % faster, but with gmin stepping its operating points took four times the iterations, and its source stepping failed at tt with cal cleared. The bench keeps the default solver. A 50 MHz grid would halve the pulse-response sweep, but the pulse would then span 20 ns and its tail would fold back (4.50 % residual ISI instead of 4.90 % at slow), so the 25 MHz grid stays.

## Result

| Corner | CPU s before | CPU s after |
|---|---|---|
| slow | 484 to 494 (load 3.3 to 4) | 360 to 419 (load 5 to 7.4) |
| tt | 524 (load 8.7) | 419 to 433 (load 4 to 7) |
| fast | 546 (load 8.7) | 421 (load 7.4) |

CPU time is user plus system time of the run. It moves by about 8 % with the load of the shared machine, so the ranges are repeated runs. At slow the three operating points now take 52 s and the transient 316 s.

At tt and fast no figure moves by more than 0.002 mV, 0.001 dB or 0.001 percentage points. At slow the AC-coupled sine copy and the PRBS copy move by their numerical noise. The pair and tail margins drop by 0.28 and 0.12 mV (to 112.5 and 79.6 mV), THD rises by 0.002 dB, and the sampled cal residual goes from 0.74 to 0.78 mV. The old bench run with KLU alone moved them in the same way (the same margins and THD, and 0.77 mV). The DC-coupled copies do not move, and the pulse figures move by 0.001 mV at most.

## Real slicer loads

The slicer load later became the lane's own: both banks with their SR latches behind the 26 Ω route, each slicer of the clocked PRBS copy on its own threshold DAC, and a fifth front end with two slicers for the sampling-delay search. The three sine copies hold their clocks, and a held slicer draws nothing through its threshold pair, so each of them shares one DAC among its eight slicers. Without that sharing the bench took 933 CPU s at tt.

| Corner | CPU s, eight bare strongarms a copy | CPU s, the lane's banks and DACs |
|---|---|---|
| slow | 360 to 419 | 646 (load 10 to 19) |
| tt | 426 (load about 9) | 727 (load 4 to 6) |
| fast | 421 | 822 (load about 10) |

All runs are on the trim drawn with series capacitors. The bench now carries about 40 % more MOS devices, most of them in the twelve DACs and the latches, and it costs 1.5 to 2 times what it did. At tt the THD moved by 0.02 dB, the margins by 0.07 mV, the return loss and pad capacitance not at all, and the main cursor by 0.1 mV.

On the trim redrawn as switched MOS capacitors the bench took 771 CPU s at slow, against 646 s on the old trim.

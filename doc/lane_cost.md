# Lane simulation cost

The lane bench is the longest bench in CI, and its two transistor windows set its critical path. Every
PSP device and every rppd is an OSDI model that ngspice evaluates at every Newton iteration, whether it
switches or not. About 86 % of a lane deck's CPU time is this device evaluation, so the cost of a
nanosecond grows with the transistor count and the number of iterations, and the linear solve hardly
matters.

## Where the time goes

The figures below were read with ngspice's `rusage` at the slow corner, on copies of the decks that the
lane bench wrote, while the machine carried a load of 4 to 8 on 8 cores.

| Deck | Transistors (PSP) | Time points a ns | Iterations a point | CPU ms an iteration |
|---|---|---|---|---|
| lane up to its latches, PRBS7 | about 1,200 | 113 | 3.2 | 19 to 23 |
| whole lane with the first deserializer and 20 capture flops | about 3,450 | 113 | 3.5 | 47 |

- The deserializer and the capture flops add no time points. They make every iteration more expensive.
- Before any time point, the operating point took about 3,500 iterations. Dynamic and true gmin stepping
  spent nearly all of them and failed, and source stepping then found the point in about 300. With
  `.option gminsteps=0` the pulse deck's operating point took 314 iterations and 6 CPU s instead of 70,
  and a transistor window's took 388 iterations instead of about 6 CPU minutes.
- Ten nanoseconds of the lane up to its latches, against the deck as it runs: trtol 20 saved 15 % of the
  iterations, gear integration cost 13 % more, and a 50 ps largest step saved 2 %. None of them is used,
  because they move the waveform that the eye is read from, or save little.
- In the same deck, removing the strongarms' trim tie-off devices (448 PSP instances) saved 30 % of the
  CPU time an iteration, and removing the seven threshold DACs saved 25 %. These runs only measured the
  cost. Both are part of the design and stay in every deck.

## What changed

| Change | Effect at slow |
|---|---|
| The block decks skip gmin stepping (static transfer, pulse and delay). A deck whose operating point still fails runs once more with gmin stepping, and deck_times.txt says so. | static transfer 107 to 17 CPU s, pulse and background 175 to 110 CPU s each |
| The deserializer captures each symbol once, in a latch on a one-of-four window gate, and copies the word into output latches (doc/deserializer.md): 886 transistors instead of 1,604 | each window 1,545 to 1,320 CPU s, the delay deck 158 to 117 CPU s |
| The measurement tests run beside the sign-off instead of before it | about 4.5 minutes off CI's critical path |
| Every lane deck, windows included, searches by source stepping alone with ngspice's transient operating point off (`optran 1 0 1 0 10u 0`, which the lane script writes into the lane fixture). A deck whose search fails runs again at once with gmin stepping before source stepping, while the other decks go on. | each window's operating point about 6 CPU minutes to under one |

The figures that the lane bench printed did not move with the operating-point change (energy 2.6784 and
2.6785 pJ/bit, every other figure equal).

The windows' search by source stepping alone fails at tt and fast, at a capture latch of the error
deserializer, whose internal nodes ngspice last printed about halfway between the rails. There the search
ends after about 45 CPU s, and the second run with gmin stepping finds the point in about 1,600 iterations
(70 CPU s). At slow it succeeded in the runs of the table below. Before, a failed search fell back on
ngspice's transient operating point, which leaves the AC-coupled pads off their common mode and ran for over
40 CPU minutes on a window at fast; it is now off in every lane deck. A lane bench at tt on this scheme
(`signoff sim signoff/fuspam.toml lane --corner tt -j 1`, load about 3) ran both windows twice, the second runs
side by side, and met every lane row: 61 CPU minutes and 29 minutes of wall time, windows of 1,551 and 1,571
CPU s with their first tries, 0 symbol errors in 256, eye 167.84 mV and 0.686 UI, 2.99 pJ/bit, model
agreement 2.02 %.

The new deserializer lowered the energy to 2.52 pJ/bit at slow, because it has fewer clock pins and no shift
register toggling.

## Measured runs

Each run is `signoff sim signoff/fuspam.toml lane --corner slow -j 1`, on the schematic netlists, alone
with the other benches of the team's work on the same 8 cores.

| Tree | Load | Whole bench, CPU | Whole bench, wall | Window 0 / 1 (CPU s) | Block decks (CPU s) |
|---|---|---|---|---|---|
| commit 5b59eea | 3 to 5 | 77 min | 37.0 min | 1,901 / 1,918 | 653 |
| with the operating-point change (commit 9269ef2) | 5 to 8 | 61 min | 31.5 min | 1,544 / 1,550 | 421 |
| with the new deserializer as well (commit 1470356) | 4 to 8 | 53 min | 25.7 min | 1,320 / 1,330 | 380 |

The windows of the last two rows found their operating points by source stepping, as the windows do again
at slow. All three runs printed 0 symbol errors in 256 and met every lane row. The last one printed an eye of
173.86 mV and 0.734 UI, 2.52 pJ/bit and a model agreement of 0.59 %.

A window's transient is now about 16 CPU s a nanosecond, or 5 CPU s for each of its 256 compared bits with the
lead-in and the tail, against about one CPU second a bit that we had planned on. The windows take about
three quarters of the lane bench, so the bench's critical path is the block decks (about 2 minutes), the
model and training (about 1 minute) and one window (about 22 minutes).

## Windows a nanosecond

The lane bench prints window_cpu_s_per_ns, the two transistor windows' CPU time over the nanoseconds they
simulate, and writes it into bench_time.txt beside the bench's CPU and wall time. A window's CPU time
includes a first run whose operating-point search failed.

| Tree | tt | slow | fast |
|---|---|---|---|
| before: clean-clone CI run of commit 609662f, from its deck_times.txt and window decks | 17.81 | 15.57 | 19.29 |
| lane bench at tt on commit f1a691f, load 3 to 11 (`signoff sim signoff/fuspam.toml lane --corner tt -j 1`) | 20.08 | not run | not run |
| after: clean-clone CI run of commit 1b4a4df, switched MOS-capacitor trim and 4 um DAC ladder | 20.24 | 17.14 | 19.47 |
| clean-clone CI run of commit 3bfc842, drawn even bank extracted, 0.15/0.20 um trim units | 14.70 | 16.23 | 18.05 |

In that run both windows searched their operating point twice, as at tt before, and took 1,714 and
1,751 CPU s against 1,542 and 1,554 in the CI run. The windows' decks did not change, so we read the
difference as the machine's load. The CI run of 1b4a4df, with the redrawn trim and DAC, read 1 to 14 % more
than before at every corner, so the trim's fewer nodes bought no CPU in the windows. Their first search still fails at tt and fast, and
passes at slow, as before.

In the run of 3bfc842 the windows at tt found their operating points at the first search (1,262 and 1,276 CPU s),
which accounts for most of the drop there. The extraction of the even bank holds 432 MOS devices, because each
trim group is drawn as one device, against 524 instances in the bank's schematic.

The block decks changed at the same time. The pulse and background decks now hold the clocks, which
took them from 115 and 113 CPU s to 50 and 48 at tt, and four short decks measure the slicers' trip
points for the trim step and offsets, 95 to 137 CPU s each (437 in all) in the same run. Since commit a3c3b16
each test takes every other clock edge, so that the level settles for 1.7 ns, and the four decks took 179 to
266 CPU s each (830 in all) at tt in the run of 3bfc842.

## CI time

| Tree | Clean-clone `bash .ci/run` | Sign-off rows | Planted faults | Bench CPU without faults |
|---|---|---|---|---|
| commit f0d3a11 | 83 min | 55 min | 21 min | 421 min |
| commit 2dcee57 | 3,757 s, as its landing's CI reported it | not read | not read | not read |
| commit d95ed05 | 3,764 s | 2,701 s | 994 s | 324 min |
| commit 8a78703 | 3,484 s | 2,427 s | 993 s | 295 min |

The runs toward the 30-minute aim, in order:

- Block decks side by side inside the lane script, the transient split into two windows, and the model bench
  without the delay deck: 83 minutes.
- Block decks without gmin stepping, and the measurement tests beside the sign-off.
- The latch deserializer and cheaper DAC, slicer and frontend benches: 63 minutes.
- The windows' operating point by source stepping first, with a second run at once where it fails, and no
  transient operating point: 63 and 58 minutes in two runs of the same lane decks, with identical figures. The
  slow lane bench took 39 and 36 minutes of wall time against 43 and 39 at tt and 45 and 40 at fast.

The run of d95ed05 shows why the total hardly moved. Its rows kept about seven of the eight cores busy for 45
minutes (324 CPU minutes, 180 of them the lane's), so they only shrink with the CPU they use. The faults then
ran for 17 minutes, which is about what the DAC fault needs to rerun its 30 samples (68 CPU s each in the
rows) two at a time, as it was seen running. Thirty minutes would need the rows under about 190 CPU minutes
and a fault phase of a few minutes, while the six transistor windows alone take about 150 CPU minutes at 16
CPU s a nanosecond.

# Lane simulation cost

The lane bench is the longest bench in CI, and its transistor transient sets the critical path. We
profiled the lane deck at the slow corner and changed the bench so that the block decks and the two
transient windows run side by side, the delay search takes one transient, and the decks that do not
need the deserializer leave it out.

## Where the time goes

Every run below is 8 ns of PRBS7 at the slow corner with reltol 1e-3, KLU, a 5 ps print step and a
20 ps largest step, started side by side with the others of its batch. The machine was shared with
the rest of the team at a load of 13 to 15 on 8 cores, so CPU seconds compare only within a batch.
Each figure includes reading the netlist and the operating point.

| Batch | Deck | CPU s | Equations |
|---|---|---|---|
| 1 | driver, channel, front end and pin drivers | 5.4 | 3,059 |
| 1 | the above with DACs, clock buffers and both banks with latches | 40.8 | 8,838 |
| 1 | the above with the deserializer | 161 | 14,495 |
| 2 | whole lane with the 20 capture flops and the kit's whole cell library | 135 | 16,737 |
| 2 | the same, largest step 50 ps instead of 20 ps | 126 | 16,737 |
| 2 | the same, vntol 1e-5 and abstol 1e-10 | 131 | 16,737 |

- The deserializer costs three times as much as the whole analog lane. Its 1,600 transistors are
  kit cells (22 dfrbp_1, 21 dlhq_1, 20 dllrq_1, 2 lgcp_1 and small gates), and every one of them is
  evaluated at every Newton iteration, although most sit still between clock edges.
- The lane takes about 250 Newton iterations a nanosecond (3.5 a time point). The 20 ps largest step
  forces 50 of its 72 time points a nanosecond, so the step, not the truncation error, limits it.
  A 50 ps largest step saved 10 % of the iterations and 7 % of the CPU time. We kept 20 ps, because the
  eye is read by interpolating between time points and a 50 ps spacing puts a few millivolts of
  interpolation error on a 1 GHz waveform.
- Looser vntol and abstol saved 3 %, within the spread of the machine, and were not kept.
- Reading the netlist takes 15 to 40 CPU seconds a deck before any analysis: every kit MOS subcircuit
  includes its parameter file, and the whole lane expands to 436,000 lines. The kit's whole cell
  library, which the capture flops once came from, added to that. The lane script now copies the one
  capture flop cell into the run folder.
- We did not measure the lane without KLU or with gear integration in this round.

## The bench as it runs now

| Part | Before | Now |
|---|---|---|
| Block decks | one after another | side by side, then the script waits for each |
| Clock-path delay | 8 transients of 3.4 ns, one bisection step each, whole lane | one transient of 10.3 ns with both phases bisected inside it (stop, alter, resume), lane without capture flops |
| Pulse response and background | 12 ns each of the whole lane, one after another | 17.5 ns each of the lane up to its latches, side by side |
| Static transfer | whole lane | lane up to its latches |
| Transistor transient | one window of 167 ns | two windows of about 84 ns from PRBS7 positions 0 and 128, side by side |
| Model bench | every block deck | no delay deck |

The block decks other than the delay leave out the deserializer (the lane's lane_slicers level),
because it loads only the latch outputs and the phase clocks, and none of them measures those. The
pulse decks got longer so that the record holds the whole tail (lane-pulse-tail.md).

## Measured run

The figures below are from `signoff sim signoff/fuspam.toml lane --corner tt,slow,fast --out
build/lane-final -j 3` on the schematic netlists. The machine ran the rest of the team's final runs at
the same time, at a load of 30 to 48 on 8 cores, so every deck got about a tenth of a core and its CPU
seconds read up to twice what the same deck takes alone (the DAC curve took 18 CPU s alone and 42 to
51 CPU s here). The wall times say more about that load than about the bench.

| Deck | tt (CPU s) | slow (CPU s) | fast (CPU s) |
|---|---|---|---|
| DAC curve | 42.1 | 44.5 | 50.7 |
| Static transfer | 42.1 | 42.2 | 19.2 |
| Background, 17.5 ns | 148.6 | 119.1 | 139.5 |
| Pulse, 17.5 ns | 150.8 | 120.1 | 140.5 |
| Delay, 10.3 ns | 188.0 | 174.5 | 190.7 |
| Block decks, wall | 24.5 min | 22.4 min | 24.3 min |
| Model and training, wall | 4.2 min | 3.8 min | 4.3 min |
| Window 0, 83.3 ns | stopped | 1864.2 | stopped |
| Window 1, 83.3 ns | stopped | 1874.7 | stopped |
| Whole bench, CPU | | 4395 s | |
| Whole bench, wall | | 88.5 min | |

The windows of tt and fast were stopped by hand after 2.6 CPU minutes, because at that load the
six windows together would not have finished before the end of our working session. The slow
corner's windows then ran alone and got a whole core each only in their last 15 minutes, so their
1,870 CPU s (22 CPU s a nanosecond) are an upper bound. At the slow corner the run printed:

| Figure | slow |
|---|---|
| symbol_errors | 0 |
| symbols | 256 |
| eye_height_mv | 173.71 |
| eye_width_ui | 0.736 |
| energy_pj_per_bit | 2.6784 |
| model_eye_error_pct | 2.42 |
| clock_phase_even_ps, model_phase_even_ps | 122.0, 122.0 |
| clock_phase_odd_ps, model_phase_odd_ps | 129.5, 129.5 |

On a machine where each deck has its own core, the critical path of the bench is the delay deck, the
model and training, and one window. From the figures above that is an estimate of 25 to 35 minutes,
most of it the window, so the target of about 20 minutes is not reached. The remaining lever is the
deserializer's share of every window (the first table), for example fewer kit cells per demux bit.

The old delay search, eight transients of the whole lane, took about 400 CPU s at the slow corner in
an earlier run at a load of 14 (build/lane-x), against 175 to 191 CPU s for the single transient here
at twice that load. The new search bracketed every sampling instant within 3.4 to 4.1 ps:

| Corner | sample_delay_even_ps | sample_delay_odd_ps |
|---|---|---|
| tt | 120.9 | 117.5 |
| slow | 172.0 | 164.5 |
| fast | 86.5 | 86.6 |

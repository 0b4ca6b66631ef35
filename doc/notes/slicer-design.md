# Slicer: strongarm and sr_latch

The slicer is an NMOS-input StrongARM with a second, identical pair whose gates
take the threshold. The thn device shares drain_p with the inp device and the
thp device shares drain_n with the inn device, so the trip point is
inp - inn = k (thp - thn). When the input is above the threshold, outn falls
and outp stays high. The cell evaluates while clk is high and precharges both
outputs and both drain nodes while clk is low.

The offset trim hangs a binary bank of switched MOS capacitors on each drain
node. A unit is a 0.15/0.20 um NMOS whose gate is the drain node and whose source
and drain sit on a driver of its own bit, one minimum inverter a unit. With
the driver low the unit adds its gate capacitance to the node, with it high
only its overlap. drain_p takes the inverted bit from the trim pin, drain_n the
bit through a static inverter, so a set bit loads drain_p and unloads drain_n.
One unit is held off at drain_p and one on at drain_n, so both nodes carry 32
units on at code 32. The trip point rises with the code. sr_latch holds the decision for the cycle
(s from outn, r from outp, so q = 1 means the input was above the threshold).

## Ports

| cell | ports, in order |
|---|---|
| strongarm | inp inn thp thn clk outp outn trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] vdd vss |
| sr_latch | s r q qb vdd vss |

## Sizes

| device | W/L (um) | reason |
|---|---|---|
| input and threshold pairs | 4/0.2, 2 fingers | offset sigma and input capacitance |
| tail | 8/0.13, 4 fingers | both pairs conduct at once |
| latch NMOS and PMOS | 2/0.13, 2 fingers | decision time at slow |
| precharge, drain nodes | 2/0.13 | the drain nodes carry the trim banks |
| precharge, outputs | 1/0.13 | |
| trim unit | 0.15/0.20 NMOS, 2^i units for bit i, in instances of m = 2 from bit 1 | step of 3.65 mV at tt and 3.23 mV at slow (lane bench, extracted even bank, clean-clone run of commit 3bfc842); 0.20 um so that the switched channel, not overlap and fringe, is most of a unit beside the drawn drain wiring (bank-diluted-trim.md) |
| trim drivers | 0.15/0.13 NMOS and PMOS, m = 2^i for bit i | the same RC for every unit |
| drain_n bit inverters | 0.15/0.13 NMOS and PMOS | static |
| sr_latch input inverters | 0.6/0.3, then 1.2/0.6 | equal load on outp and outn |
| sr_latch NAND devices | 1.2/0.13 | drives a flop D pin and 50 um of wire |

## Bench

benches/slicer.sp drives the slicer from the lane's front end (spice/frontend.spice)
with cal set, so the slicer sees the CTLE's own output common mode, its 310 ohm
loads and the cal pair's offset, and the front end's devices take part in the
mismatch samples. The pads sit on an idle line: 50 ohm a side to a source held
at the pad's open-circuit voltage, which the deck reads first. The thresholds
come from bench sources behind the DAC's output network (1 kohm and a 25 um
cmim a side) at 0.708 vdd. The clock is 1 GHz through 50 ohm with 40 ps edges
and the trim code reaches the cell through 4 kohm, as the lane drives it from
a dfrbpq_1.

In cal the input cannot be moved, so every trip point is bisected on
thp - thn. Each decision is the second of a 1.37 ns run (see
slicer-first-evaluation.md). The passes are:

- the threshold at the trip at code 32 (7 steps over +-50 mV),
- a 6-step successive approximation of the code at zero threshold, keeping a
  bit while the decision is high, as the logic's calibration does,
- the threshold at the trip at the code found, and at codes 0 and 63,
- with cal cleared and the threshold 60 mV above the trimmed trip, the pad
  drive that puts the slicer at its trip, which gives the threshold gain k.

A mismatch sample runs these passes. The own row slicer_trim_wrong_way sets
trim_sweep=1, which runs a plain (no mismatch) sweep instead: the threshold at
the trip is bisected at codes 0 and 63 over +-160 mV, which gives the mean
step (one LSB), and then at every code from 1 to 62 over the two LSBs below the
trip of the code before, to 1/16 LSB. A trip point outside that window is
searched again over +-160 mV, so a wrong-way step of any size is measured.

A bisection whose bounds only moved one way is moved toward that side and run
once more. If it misses again, or k is outside 0.5 to 2, the deck quits with
status 1 and prints no figure.

The trip point is the input, relative to the front end's output in cal, at
which the slicer decides high with its threshold at zero, that is -k times the
threshold found. The deck prints:

| figure | meaning |
|---|---|
| offset_untrimmed_mv, trip_untrimmed_mv | trip point at code 32, magnitude and signed |
| offset_trimmed_mv, trip_trimmed_mv | trip point at the code found |
| trim_code | code found |
| trim_step_mv | (trip at 63 - trip at 0) / 63 |
| trim_range_low_mv, trim_range_high_mv | trip at 0 and at 63, less the trip at 32 |
| threshold_gain | k |
| cal_input_mv | front end's differential output in cal |
| trim_wrong_way_lsb | sweep: largest fall of the trip point from one code to the next, in LSB, 0 when none falls |
| trim_step_min_lsb, trim_step_max_lsb | sweep: smallest and largest step, in LSB |
| sweep_lsb_threshold_mv | sweep: the LSB, read on the threshold |

The successive approximation stops with the trip point between one step below
zero and zero, so trip_trimmed_mv is negative. The own rows slicer_trim_low and
slicer_trim_high hold the range at 55 mV or more on each side on every sample.

tests/test_slicer_search.py runs the deck on behavioural stand-ins with a known
offset, trim step, threshold gain and cal output, in both signs, and checks
that an offset beyond every bracket, a threshold gain of 0.3 and a missing
slicer give no figure. tests/test_slicer_trim_sweep.py runs the sweep on
stand-ins with a known trim table: an even trim, two wrong-way steps in both
orders, a double step, a small wrong-way step, a trim that falls with the code,
a trip point out of range and a missing slicer.

## Results

Schematic with estimated wire loads, 20 fixed-seed mismatch samples a corner
and one plain sweep, run with `signoff sim signoff/fuspam.toml slicer --corner
CORNER -j 1` on the MOS-capacitor trim with its bits in instances of m = 2.
Each entry is the range or the worst over the samples. These figures were
measured with 0.15/0.13 um trim units, before the change to 0.15/0.20 um; the
README gives the present slicer figures.

| figure | tt | slow | fast |
|---|---|---|---|
| offset after trim, worst of 20 (mV) | 2.51 | 2.16 | 3.59 |
| offset before trim, worst of 20 (mV) | 35.7 | 37.2 | 36.3 |
| trim code found | 18 to 42 | 14 to 44 | 19 to 41 |
| trim step (mV) | 2.52 to 2.63 | 2.19 to 2.30 | 2.95 to 3.05 |
| range below code 32, smallest (mV) | -80.8 | -70.0 | -94.5 |
| range above code 32, smallest (mV) | 78.2 | 67.6 | 91.3 |
| threshold gain k | 0.94 to 1.02 | 1.06 to 1.17 | 0.86 to 0.93 |
| front end output in cal (mV) | -2.0 to 1.8 | -2.6 to 2.3 | -1.5 to 1.4 |
| largest wrong-way step, sweep (LSB) | 0 | 0 | 0 |
| smallest and largest step, sweep (LSB) | 0.97, 1.03 | 0.97, 1.03 | 0.97, 1.03 |
| LSB on the threshold, sweep (mV) | 2.67 | 2.03 | 3.39 |

The sweep has no mismatch. Under mismatch the steps across the carries are
spread more widely (slicer-trim-unit-mismatch.md).

Threshold gain at +-200 mV and input capacitance were measured with an
earlier bench, whose ideal sources this bench no longer has, and before the
trim changed. They have not been measured again. The decision time at slow in
the cell's notes (320 ps for 3 mV) comes from a nominal deck of this bench's
circuit, run by hand. The bench's run
time is in slicer-bench-runtime.md.

# Slicer: strongarm and sr_latch

The slicer is an NMOS-input StrongARM with a second, identical pair whose gates
take the threshold. The thn device shares drain_p with the inp device and the
thp device shares drain_n with the inn device, so the trip point is
inp - inn = k (thp - thn). When the input is above the threshold, outn falls
and outp stays high. The cell evaluates while clk is high and precharges both
outputs and both drain nodes while clk is low.

The offset trim hangs a binary bank of cmim strings on drain_p and a fixed copy
of the same bank at code 32 on drain_n. The trip point rises with the code,
and code 32 is mid. sr_latch holds the decision for the cycle (s from outn,
r from outp, so q = 1 means the input was above the threshold).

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
| trim cell | 4 cmim 1.14 x 1.15 in series, 0.3/0.13 switch, three 0.15/0.13 bleeders | repeated 2^i times for bit i |
| sr_latch input inverters | 0.6/0.3, then 1.2/0.6 | equal load on outp and outn |
| sr_latch NAND devices | 1.2/0.13 | drives a flop D pin and 50 um of wire |

## Results

Figures come from benches/slicer.sp on the schematics with estimated wire
loads. Offsets are from 20 fixed-seed mismatch samples a corner. The other
figures are nominal and come from the same deck run with characterize=1.

| figure | tt | slow | fast |
|---|---|---|---|
| offset before trim, worst of 20 (mV) | 20.8 | 21.6 | 20.8 |
| offset before trim, sigma of the signed value (mV) | 10.8 | 11.6 | 10.5 |
| offset after trim, worst of 20 (mV) | 1.46 | 1.46 | 1.66 |
| trim step near mid code, nominal (mV) | 1.6 | 1.8 | 1.4 |
| trim range, codes 0 and 63, nominal (mV) | -50, +43 | -55, +45 | -45, +39 |
| decision time, clk to output at 3 mV (ps) | 165 | 236 | 126 |
| threshold gain k at thp - thn = +-200 mV | 0.89 | 0.92 | 0.84 |
| input capacitance at 1 GHz, precharge and resolved (fF) | 5.9, 11.9 | 5.9, 11.5 | 5.8, 12.3 |
| CPU time of one mismatch run (s) | 10.5 | 10.3 | 11.5 |

The trim step and range were taken by a bisection per code in a separate
deck with the same netlists and a 2 fF capacitor in place of the flop, not by
the signoff bench. The range covers the worst raw offset of the mismatch runs
(21.6 mV) with more than 20 mV to spare at every corner.

The threshold gain is below 1 because the threshold pair is fed through 1 kohm
and the input pair through 350 ohm, so kickback moves the threshold gates
further. The threshold DAC's own filter capacitors are not in this bench. Its
bench refers thresholds to the slicer input through the real strongarm, so the
gain seen by the lane comes from there.

## Bench

The deck finds the trip point at code 32 by a 10-step bisection over
+-100 mV (0.2 mV resolution), then runs a 6-step successive approximation on
the code at zero input, keeping each bit when two of three decisions are
high. It then bisects again at the code found. A bound of the bisection that
never moves means the trip point is outside the bracket, and the deck quits
with status 1 without printing a figure. The search keeps at most one step of
residual, as the logic's own calibration will.

tests/test_slicer_search.py runs a copy of the deck at tt without mismatch
with a 20 mV source in series with inp, in both signs, and expects the trip
point back within 1.5 mV with the matching sign, the code on the right side
of 32 and at most 2 mV after trim. It also checks that a 150 mV offset and a
missing slicer give no figure.

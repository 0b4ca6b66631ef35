# Slicer trip points read on a settling input

The lane script bisects each slicer's trip point at trim codes 32, 0 and 63 in short decks of the lane's
own slicers, with the pads driven from a floating source. The first version ran both banks in one deck
and set each test's level 250 ps before the tested clock edge, halfway between the two banks' edges. At
tt its decisions at trim 32 were explained by no single trip point: slicer o0 took 0.65 mV as high and
2.56 mV as low, an overlap of 1.9 mV (model bench at tt, schematic).

- Cause: the CTLE's step response overshoots by more than half the step and settles over several hundred
  ps. A source step of 30 mV, about 11 mV at the slicer input once settled, read 17.95 mV over the 100 ps
  before the edge. The reading before the edge was not the input that the slicer sampled.
- Fix: each level is set 700 ps before the tested edge, 300 ps after the bank's own edge before it, so a
  deck tests one bank only. One deck a bank takes every slicer's offset at trim 32, and two more take e0
  and e1 at trims 0 and 63 for the step, with the slicers of a deck at one code so that the level moves
  little from test to test. The trip points at trims 0 and 63 then showed no overlap, and those at trim 32
  overlapped by 0.64 to 0.98 mV, always on the test that followed a step of 1.5 mV or more from another
  slicer's level (model bench at tt, schematic). The script accepts an overlap of up to half the measured
  trim step, the finest offset that the calibration can use, fails beyond it, and prints the largest
  overlap as slicer_trip_overlap_mv.

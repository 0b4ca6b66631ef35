# Slicer offsets at mid trim not measured in the lane

We tried to give the training harness each slicer's offset at trim 32 and the trim step from a short
deck of the lane's own slicers at the slow corner. The deck held one pad level for each even and
each odd decision and bisected it, one slicer of each phase at a time, 8 steps a slicer and three
slicers again at trim 24 or 40. The slicer-input voltage was read at each phase's measured sampling
instant.

- What failed: the decisions were not consistent with a single trip point. Slicer e0 took 1.7 mV as
  high and 3.5 mV as low, and e1 and the error slicer took their first test at about -0.5 mV as high
  and every later one up to -0.2 mV as low. Each slicer's apparent trip point depended on the
  decisions it had taken before, by 1 to 2 mV, and the slicer-input voltage moved by about 1 mV within
  60 ps of the sampling instant. The trim step read 1.2 mV upward from 32 and 2.5 mV downward.
- Cause: not settled. The history dependence looks like the latch hysteresis of the first slicer
  (slicer-latch-hysteresis.md) at a smaller size, and the two step sizes like the unequal weight at
  the 31 to 32 transition (slicer-trim-step.md).
- Fix: the lane script now measures the trip points at trims 32, 0 and 63 in four short block decks,
  each level set 700 ps before the tested edge (see the note on trip points read on a settling input).
  It writes slicer_trim.txt with the step over the whole range and each slicer's offset at trim 32,
  training fails without it, and the harness is given the measured step on every run.

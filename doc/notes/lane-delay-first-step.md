# First step of the delay search seen on a different history

In the first one-transient delay run at the slow corner, the even phase ended with a 13 ps bracket
instead of about 4 ps: the first test step crossed zero 14 ps after its pad position, the later ones
about 27 ps after theirs.

- Cause: the first step came after a long steady level, every later one 500 ps after a step of the
  other direction. The CTLE output then crosses zero at a different time for the same pad position,
  so the bisection's first bound sat 13 ps away from the others.
- Fix: one step pair at the middle position is sent before the first test, so every test step follows
  a step 500 ps earlier. The bracket is taken from the measured slicer-input crossings, never from the
  pad positions, so a history effect can widen the bracket but cannot move the result outside it.

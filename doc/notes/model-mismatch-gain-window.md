# Model: a mismatch sample's trip point outside its bisection window at fast

The clean-clone run of commit 18fbb7c stopped the model and lane benches at the fast corner with "a trip point
lay outside its bisection window" from the mismatch sample of slicer e0. The sample's threshold gain was 1.18 to
1.23 at codes 0 and 127, and the window there spanned 0.93 to 1.13 times the DAC curve's step from code 64. The
redrawn trim and DAC raised the gain at fast above what the window had been drawn for.

The windows at codes 0 and 127 now span 0.73 to 1.33 times that step, with nine bisection steps instead of seven,
so the resolution stays near 0.7 mV. All seven samples at fast bracket their trip points (gains 1.16 to 1.23),
from the decks of that run's fast corner run again by hand with the wider window.

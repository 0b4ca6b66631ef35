# Verilator: plusarg read into an array element

When the testbenches' slicer plusargs (`+gain_e0=...`, `+offset_o2=...`) were moved into one shared loop, they
were first read with a format string built from the slicer's name and an array element as the target. Under
Verilator 5.046 the element was written even when the plusarg was absent, to zero or to the value of an
earlier element, so slicers that a case left at their defaults took another value.

Fix: the shared `slicer_plusarg` function reads into a local variable and returns it only when
`$value$plusargs` finds the plusarg, so the caller keeps its default otherwise. The logic bench, the training
harness and the tracking harness then printed the same results as before the loop was shared.

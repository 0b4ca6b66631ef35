# Interpolated lane output

The first pulse response from the lane swung the slicer input from -1.9 V to +3.9 V while the pads held a
constant level, which no circuit on a 1.2 V supply can do.

- Cause: `option interp` in the transient's .control block. With the largest step at 20 ps the interpolated
  output of the lane held values that the simulation never computed. The same run without interp, and the
  same run with a 5 ps largest step, both gave the expected -93 to -79 mV.
- Fix: the lane decks write ngspice's own time points, and the measurement code interpolates with numpy.
  The largest step stays at 20 ps, which halves the lane's run time against 5 ps.

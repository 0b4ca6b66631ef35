# Front end: data on the outputs in cal

With `cal` set, the first CTLE left 10.5 mV peak differential on the slicer inputs while PRBS7 ran through the channel (tt). The input pair is off in cal, but the gate-drain overlap of each 40 µm device still couples its pad onto the opposite output, and the 310 Ω loads do not hold that down at 1 GHz.

We added a neutralising device on each side (M18, M19), half the width of the input transistor with source and drain on the other output. The two overlaps now cancel differentially in cal, and in normal operation they also cancel most of the Miller capacitance of the input pair.

- Without the slicer load the residual dropped to 0.6 mV (tt).
- With the eight strongarms in place the peak is about 2 mV, and it is kickback from the slicers' own decisions. It is present with the driver held still, so it is not data.
- At the slicers' sampling instants the residual is 0.3 mV at tt, and the bench prints it as `cal_residual_sampled_mv`.

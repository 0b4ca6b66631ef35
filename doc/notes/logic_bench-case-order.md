# Logic bench: a case's result depended on its place in the list

A gain ramp of 0.75 to 1.35 over 16,000 words ended in RUN after 19,425 words with the outer thresholds
8 to 11 LSB from their midpoints when it was the first case of a run, and in RUN after 34,306 words with
every check passing when the same line came second. Running a single case by name would therefore not
reproduce the result it had in the whole list.

The bench loaded a case's stream, which restarts the replay at its first symbol, in the time step of a
falling clock edge. The slicer model decides a word in its own falling-edge block. For the first case the
load came before any edge, and for the others it came in the edge's time step, where the order of the two
blocks is not defined. The replay thus started one word earlier or later against the reset and the start
write, which moved every pattern against the dwells and the noise.

The bench now waits for a rising edge before it loads a case's inputs, so the replay starts at the same
point for every case. The 30 cases that were there before all passed again after the change. That ramp
now ends in RUN after 19,425 words with the outer thresholds off in every position, and the list's slower
ramp (gain_ramp_slow, 0.7 to 1.15) fails the same way, so it stays in as a listed miss.

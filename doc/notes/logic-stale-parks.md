# Parks redone when the midpoints move across them

## What failed

On the logic bench's gain_ramp_slow case (line gain 0.70 to 1.15 over 16,000 words from the first INIT) the
midpoints drift about 0.9 LSB a rotation, inside DRIFT_BAND, so the level phase ends and the 24 parks run while the
levels keep moving. The offsets taken there are stale, and RUN is entered 12,885 words into the ramp with e0, e2, o0
and o2 4.7 to 8.2 LSB from their midpoints.

We tried a check in the confirm window: if any of its averaged midpoints lay more than DRIFT_BAND from the reference
taken before the parks, the core went back to the level loops and parked again within the same attempt. With it,
gain_ramp_slow entered RUN after 33,346 words with correct thresholds and the other 38 cases still passed, but the
h1/h0 = 0.25 case parked twice (RUN after 21,052 instead of 13,342 words), and the track harness's replayed PRBS7
case with h1/h0 = 0.25 and seed 2 then read a quantile midpoint of 37.5 against 36.84, outside its half-code limit.
A band of 4 LSB instead of DRIFT_BAND gave the same failure.

## Cause

In normal mode the pattern filter splits the dwell only after the parks. With a large first post-cursor the unsplit
loop sits anywhere in the gap between a level's middle clusters (37 mV wide at h1/h0 = 0.25 and 220 mV), and the split
moves it to the centre. The references taken before the parks and the confirm window's averages therefore differ by
several LSB although the line did not change, and the check cannot tell that move from a drifting gain. The second
round of parks is as good as the first only on average, and one seed missed.

## Fix

The check was withdrawn, and gain_ramp_slow stays a listed miss. A clean fix needs references taken with the same
filter on both sides of the parks, for example one split window before the parks, which adds a window (about 2,048
words) to every training.

# Tracking: quantile codes half an LSB low

## What failed

On the noiseless ±240 and ±80 mV stream every level lies between two DAC codes, so each quantile code should settle on the boundary between them (19.5, 49.5, 78.5 and 108.5). The first quantile loop read up to 1 LSB below them (107.5 for 108.5, for example) on the error-free slicers, and the measured offsets came out at −0.25 to −1.0 LSB where they should be zero.

## Cause

Three things added up:

- The vote sum was cleared after each step. With weights of 7 and 1 (or 5 and 3), a step on the large weight overshoots the limit by more than a step on the small one, so clearing the sum threw away more of the large weight and biased the loop toward it.
- The park's average left out the sample of its last cycle but still divided by the full count, which read about 0.15 LSB low.
- Without a pause after each step, the loop latency of about 9 cycles let the code run 3 to 4 quarter steps past the boundary each way, and 128 cycles of average did not smooth that out.

## Fix

The remainder is kept after a step, the average includes the last sample, and while averaging every step is followed by a 12-cycle hold. The same stream now gives the four boundaries exactly on all six slicers (test_quantile_codes_on_ideal_slicers).

The hold after each step was later removed, because on a short replayed pattern it biased the average (see the quantile hold note).

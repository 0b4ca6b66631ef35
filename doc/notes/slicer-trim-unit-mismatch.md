# Slicer: trim bits that moved as a whole under mismatch

## What was seen

The first drawing of the MOS-capacitor trim made bit i one instance with m = 2^i. Its nominal sweep at tt was even (every step 0.97 to 1.03 LSB), but the 20 mismatch samples at tt left a trimmed offset of up to 4.18 mV with a mean step of 2.58 mV. The successive approximation ends within one step of the trip point, so some step in that sample was far larger than the mean. Bisecting sample 6 by hand at six codes (threshold at the trip, second decision, to 0.02 mV) gave:

| Drawing | 15 to 16 (mV) | 31 to 32 (mV) | 47 to 48 (mV) | CPU for the six codes (s) |
|---|---|---|---|---|
| bit i one instance, m = 2^i | 0.77 | 8.48 | 0.40 | 85 |
| bit i in instances of m = 2 | 2.80 | 2.89 | 2.86 | 132 |
| every unit its own instance | 2.51 | 2.23 | 2.51 | 188 |

The CPU times come from one loaded machine, one run each.

## Cause

The kit's mismatch model draws one width error (4 nm sigma) and one length error (2 nm sigma) for each instance, whatever its m. On a 0.15/0.13 um unit that is about 3 % of its capacitance, and in an m = 32 instance all 32 units take the same draw. Bit 5 then carried an error near one unit at one sigma against the sum of the bits below it, on each side.

## Fix

Bit 1 is one instance of m = 2 and bit i above it is 2^(i-1) instances of m = 2, drawn as an xschem instance array (M85[15:0] for bit 5 on drain_p). The draws of the pairs average, so the error of bit 5 falls by about the square root of 16 against the single instance. Every unit as its own instance averages a little better, but it costs about 40 % more CPU than pairs in a deck where the front end's operating point already dominates, and the lane carries eight slicers.

The same hand deck on sample 8, the one with the largest untrimmed offset at tt, with the pairs:

| Codes | 7 to 8 | 15 to 16 | 31 to 32 | 47 to 48 |
|---|---|---|---|---|
| Step (mV) | 3.37 | 1.25 | 2.01 | 1.32 |

The smallest of these is about half the mean step of 2.6 mV, and none goes the wrong way. The sign-off row on wrong-way steps is judged on the nominal sweep only, so these two samples are all we have run of the sweep's carries under mismatch.

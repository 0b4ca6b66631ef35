# Tracking: inner loops starve from the low start

## Cause

With the start levels at ±15 and ±6 codes, the upper threshold begins at (L3 + L2)/2, about 57 mV. Every level-2 sample above 57 mV is decided 3, so loop 2 gets no updates while L3 collects both level-2 and level-3 samples and parks between them. The lower half behaves the same. Case S1 of the design review expected this only at the fast corner (inner level 103 mV), but the harness shows it at every corner: the inner level is about 80 mV at typical and 73 mV at slow, both above 57 mV.

With the outer step disabled (STARVE_STEP = 0 in a scratch copy of the RTL), both the typical stream (±240 and ±80 mV) and the fast stream (±310 and ±103 mV, ±10 mV distortion) time out three times and end in FAIL.

## Fix

While an inner level gets fewer than a quarter of its expected updates in a dwell half, the adjacent outer loop is held and the outer level is stepped outward by 4 LSB at the end of each rotation. The outer threshold then falls below the inner cluster within a few rotations and the inner loop converges in one dwell. The outer loop is released after the next dwell of the inner level that meets the count.

We used the quarter count rather than zero updates. A threshold that only clips the tail of the inner cluster gives a few updates a dwell, which is too slow to pull the inner level in.

The settle times in the design note include this path. The fast stream settles in 7800 words, and the typical one in about 5300.

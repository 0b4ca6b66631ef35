# Tracking: wrong lock with h1/h0 = 0.25 in normal mode

## What failed

The logic bench case h1_0p25 (first post-cursor a quarter of the main cursor, outer level 220 mV, normal mode) entered RUN with e0 and o0 1.55 LSB from the closed-form midpoint of −146.7 mV. LEVEL0 read −207.7 mV against a sample median of −220.0 mV, and 5 symbol errors were counted in RUN.

## Cause

Each level's samples form four clusters, h1 times the predecessor's level around it. For level 0 they lie at −275, −238, −202 and −165 mV.

- In normal mode a level loop finds the median of all four clusters, which can sit anywhere in the 37 mV gap between the middle two. LEVEL0 sat at −207.7 mV. In RUN the averaged midpoints wandered with it, and the codes were rewritten after them (6 rewrites and 22 symbol errors in the track harness on the same stream).
- Each quantile park starts from the level loop's sublevel. In normal mode that is the median of all four clusters, up to 55 mV (10 LSB) from the single cluster the park measures. At a quarter LSB a step, the code did not reach the cluster within the 128 settle cycles. Even with the quantile hold removed, level 0 after a level-3 predecessor read code 33.3 against 35.8.

## Fix

- For the first 64 cycles of a park the quantile code steps by 1 LSB, and by a quarter LSB after that.
- Once the quantile loops are done, the level loops split each dwell by predecessor in normal mode as in mirror mode, and keep doing so in RUN. Each half then tracks a single cluster, and the level is the mean of the two, so the first post-cursor cancels. The loops still converge from the plain median in the fast normal mode first.

The case now enters RUN after 11,787 words with its thresholds and levels inside the checks and no symbol error. The split raised this case's settle count from 10,763 to 11,787 words, one block, most likely because the first window after the parks sees the sublevels move apart. The model streams settle as before.

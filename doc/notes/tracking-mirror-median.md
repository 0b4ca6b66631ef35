# Tracking: mirror mode gives a median, not a mean

## Cause

A sign-sign LMS loop settles where half of its samples lie above the level, so it finds a median. The first mirror mode took the symbols whose predecessor was k or 3-k into one loop. On a channel with only a first post-cursor these samples form two clusters at h0·a_k ± h1·a_outer, with equal weight. Any level between the clusters has exactly half the samples above it, so the level wanders across the whole gap.

On the synthetic channel with h1/h0 = 0.1 and levels of ±240 and ±80 mV the gap is 48 mV for the outer levels. L3 ended at 213.3 mV against 240 mV, and the upper threshold came out at 151.2 mV against the correct 160 mV (1.6 LSB).

## Fix

Each level is now held as two sublevels. In mirror mode the first half of a dwell tracks the symbols with predecessor k, and the second half those with predecessor 3-k, each with the error DAC at its own sublevel. Each population has a single cluster, so its median is well defined, and the level is the mean of the two. The first post-cursor cancels in that mean. In normal mode the two sublevels move together, so nothing changes there.

The same case now gives -162.0, 0 and 162.0 mV, within 0.4 LSB of the correct thresholds.

Normal mode keeps a smaller form of the problem. With h1/h0 = 0.1 and no noise the level-k samples form four clusters, and the median can sit anywhere in a 16 mV gap around the inner clusters. The middle threshold ended 1.0 LSB high in that case. It is within 0.7 LSB with 3 mV of noise. Mirror mode is the setting to use when the first post-cursor is large.

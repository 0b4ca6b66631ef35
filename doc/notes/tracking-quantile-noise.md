# Tracking: quantile loops too noisy for a ±1 LSB threshold

## What failed

The first quantile loops counted every decision of the parked slicer's phase, weighted for 1/8, 3/8, 5/8 or 7/8 of them above the code. On the clean ±240 and ±80 mV stream the odd offsets still read up to 0.75 LSB where they should be zero. With that fixed, the loops still used plain medians in normal mode, and on the h1/h0 = 0.1 channel with 2 mV noise ten noise seeds put a threshold up to 1.63 LSB from its ideal code.

## Cause

- Symbols decoded outside t and t + 1 never depend on slicer t, yet each one added a vote of up to 7. With a step every 16 weighted votes, a single cycle of four such symbols could step the code against its drift.
- In normal mode the samples of a level fall into four clusters (±8 and ±24 mV around it). With little noise there is almost nothing between the middle two, so the median can sit anywhere in a 16 mV gap, and which edge it reaches depends on the exact cluster counts of the stream.

## Fix

- The loop counts only the symbols decoded t or t + 1. A quarter of them lie above the code at the median of the upper level and three quarters at the lower level, so the weights are 3 and 1 and a step takes 2 net votes.
- Each level is measured on the symbols with predecessor k and on those with predecessor 3 − k, in both filter modes, and the two results are averaged. Each population is a single cluster, and the first post-cursor cancels in the mean. The 24 parks take 4608 words.
- The average runs over 256 cycles instead of 128.

Ten seeds on the same channel now give a worst error of 0.63 LSB in both modes at 2 mV, and 1.0 (normal) and 0.63 (mirror) at 3 mV.

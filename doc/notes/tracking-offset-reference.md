# Tracking: offsets measured against unsettled levels

## What failed

In mirror mode on the h1/h0 = 0.1 channel with 2 mV noise, the upper threshold ended 1.37 LSB from its ideal code in two of ten noise seeds. The quantile midpoints of those slicers were within 0.4 LSB.

## Cause

A slicer's offset is its quantile midpoint less the error slicer's midpoint. That midpoint came from the window that ended the level phase, but the mirror-mode level loops were still moving by up to 1 LSB then. After the parks the averaged midpoint moved on by more than the 3/4 LSB band, RUN rewrote the code, and the code took the loops' late settling as a real move. Deciding the rewrites from the two-block window instead of single blocks did not help on its own (four of ten seeds then missed).

## Fix

- When TRACK ends, the references move to the confirm window, which follows the parks, and each offset takes the difference. The codes stay at the quantile midpoints.
- Codes are rewritten only in RUN, and from the average of the last two blocks, with both blocks free of short dwells.

Ten seeds now give a worst error of 0.63 LSB in mirror mode at 2 mV.

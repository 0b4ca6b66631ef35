# Quantile result flag never cleared

## What failed

With one copy of each code, the tracking core first left TRACK with every data slicer's code far below its
threshold in the track harness (the clean ±240/±80 mV stream). The first slicer's code after its parks sat on the
lower level (-243 mV) instead of between the levels, and each later slicer went further off.

## Cause

The flag that marks a slicer's last park was set at the end of the park and never cleared. The offset write that
follows it fired on every cycle, so after the next park cleared the four-park total the offset was rewritten from
a total of zero.

## Fix

The flag is cleared every cycle unless a last park ends in that cycle, so the offset is written once, a cycle after
the slicer's last park, while the total still holds its four parks.

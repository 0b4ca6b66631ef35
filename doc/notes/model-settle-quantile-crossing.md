# Park ended by the quantile loop

## What failed

A park was first taken to end at the first cycle in which the parked code came back within one code of where it
left. At THD -20 dB on a synthetic channel with a 0.1 post-cursor (`make_stream.py channel --cursors 1,0.1
--outer-mv 220 --thd-db -20`, with the DAC curve and noise of the note "Threshold settle taken from reset"), the
quantile loop of o0 parked on level 1 stepped down to within one code of its threshold code before the park was
over, and the loop of o2 on level 3 did the same. Both parks were then counted as codes far from their final
values, and the harness printed 7,690 words, which is the end of the parks and not the thresholds' settle.

## Fix

Only a jump of more than one code can end a park now, and the quantile loops move a code one step at a time. A
park that may end later could also swallow a stretch of the level loops, which round to a two-code jump now and
then, so in the same change a park must start while the other bank's code of the same threshold holds (the level
loops move both banks together). The same case gives 1,578 words, with all six parks found.

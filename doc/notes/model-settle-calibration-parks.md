# Threshold settle taken from reset

## What failed

The first version of the harness's threshold settle looked for parks in every cycle from reset. Before reset the
codes read 0, and calibration parks two data slicers of a phase at the DAC end codes, so a code that left 0 or 127
was taken as parked until it next jumped back near that value. The entry of a quantile park passes through code 0
for one cycle, which closed such a stretch, and the whole of the level blocks of e0 was left out as one park. On a
clean synthetic stream (`make_stream.py channel --cursors 1 --outer-mv 220`, a straight DAC curve of 5.4 mV a
code, 3 mV rms noise) the harness printed 6,922 words, while the codes it drove were last more than one code off
at 3,229 words.

## Fix

The harness now looks at the codes from the first INIT only, so no calibration park or reset value can open a
park. The same stream then gives 3,229 words, as a replay of the driven codes in Python did.

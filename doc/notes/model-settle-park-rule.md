# Parks found from the codes alone

## What failed

The harness first found the quantile parks from the driven data codes alone: a jump of one code of more than one
step while the other bank's code of the same threshold held, ended by the jump back. On the restructured logic the
parks enter and leave through the serial code writes, and the rule no longer found them. On a clean PRBS7 stream
with outer levels of 160 mV (tests/test_settle_figures.py) the harness printed 7,717 words against a settle_words
of 9,781, the end of the parks, and the test that the thresholds settle in the first half failed.

## Fix

The harness reads the TRACK phase in TRACK_STATUS4 (0x34) between its STATUS reads and leaves out the cycles in
which both reads around them show the quantile loops, plus 16 cycles for the serial write-back of the six data
codes. The same stream gives 3,109 words and the 240 mV stream 6,211.

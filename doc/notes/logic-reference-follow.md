# Threshold settle figure after the single midpoint adder

## What was seen

With the references following the midpoint at the head of the extremes ring (one threshold every third cycle, from a
registered sample) instead of all three midpoints every cycle, the lane training harness's threshold_settle_words on
the logic bench's model streams rose from 3,243 to 10,819 words (typical) and from 8,516 to 10,819 words (slow), and
stayed the same on the fast one. The codes at RUN, the levels, settle_words and every logic bench result stayed the
same.

## Cause

In the level phase the data codes now lag their midpoints by up to three cycles, so some codes differ by one code for
a few cycles. At 1,802 words the outer-level step of a starved inner loop moved e2 from 81 to 83 instead of from 82 to
84. The harness takes a jump of more than one code with the other bank's code still as the start of a park, and ends
it at the next jump that lands within one code of the start. From 81 that landing came at 8,130 words, inside e2's
real parks (110 to 80), so the real parks were counted as codes away from their final value.

## Fix

None in the RTL. Following all three midpoints every cycle gave back 3,243 words but cost about 160 cells on the
synthesis bench (8,097), above the 8,000 allowed. The figure depends on a coincidence of the harness's park rule.
tests/test_settle_figures.py fails its threshold-settle bound on the 240 mV stream (9,285 words against 6,441) with
both this and the previous revision's RTL.

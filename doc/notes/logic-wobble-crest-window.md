# Level phase left on the crest of a slow gain wobble

## What failed

The logic bench's gain_wobble_slow case (line gain wobbling by 8 % with a period of 5,000 words, for the first
16,000 words from INIT) enters RUN after 20,580 words with e0 and e2 1.3 and 1.8 LSB from their midpoints. The RTL
before the restructured core (commit bd45a7c) passes the same case with today's bench, entering RUN after 31,235
words on its second attempt.

## Cause

We printed every window result of TRACK phase 0 from copies of both RTLs (`tclsh scripts/logic_bench.tcl
gain_wobble_slow`, display statements added in the copies only). In both cores the midpoints swing with the wobble's period,
and the spread and drift figures of a window are of the same size. The windows fall at different times:

- Every block of the restructured core ends with an evaluation of 18 to 21 cycles before the next block starts, so
  its windows drift by about 10 words a block against those of the earlier core, which summed without a gap. By
  12,400 words its window is about 110 words later.
- The window of the restructured core that ends 12,406 words into TRACK is centred on a crest of the wobble (the e0
  midpoint is at its minimum there, as it was 5,000 words earlier). Over that window the midpoints moved 1.5 LSB at
  most from the average and the two block averages differed by 0.75 LSB, inside SETTLE_BAND and DRIFT_BAND, so
  the window passed correctly and the parks started.
- The earlier core's window ending at 12,292 words saw a spread of 2.75 LSB and failed. Its level phase never
  ended during the wobble, the first attempt timed out, and the retry trained on the steady line.

The 24 parks (4,608 words) then ran while the gain still wobbled, so the offsets were measured on moving levels, as
in the gain_ramp_slow case (see the stale parks note). The confirm window came after the wobble had stopped, passed,
and RUN kept the stale offsets.

The earlier core passed by the phase of its windows, not by a stricter check. A window that sits on a crest of a
wobble this slow passes the checks of either core.

## Fix

None in this revision, and gain_wobble_slow stays a listed miss. A change of the block timing would only move the
crest to another period. The fix is the one the stale parks note names for gain_ramp_slow, references taken with
the same filter on both sides of the parks so that the confirm window can send training back to the level loops.

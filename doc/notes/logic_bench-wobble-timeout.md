# Logic bench: the wobble case stopped seeing the spread check

On the restructured tracking core the mutation that widens SETTLE_BAND from 2 to 100 LSB survived the whole
logic bench. gain_wobble_in_track, the case that used to fail it, reached RUN after 31,278 words with and
without the mutation.

The wobble of gain_wobble_in_track lasts 20,000 words from the first INIT, which is exactly the TRACK
time-out. The first attempt therefore timed out whether or not the spread check held RUN off, and the retry
started on a steady line, so the case could not tell the two apart. On the earlier core the drift of the
wobble's windows happened to let the first attempt end early without the spread check, which hid this.

We added gain_wobble_short, the same wobble stopped at 16,000 words, inside the first attempt. With the
spread check it reaches RUN after 31,278 words at the right thresholds. Without it RUN comes after 20,580
words from a window that still held the wobble, with e0, e2, o0 and o2 1.2 to 2.3 LSB from their midpoints.
Periods of 300 to 1,500 words held RUN off with or without the check, and a period of 5,000 words let RUN come
with the thresholds off on the clean tree too (gain_wobble_slow, a listed miss).

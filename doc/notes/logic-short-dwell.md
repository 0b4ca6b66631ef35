# Dwells that never train

## What failed

We ran the track harness (`Vtrack_harness +dwell=N +noise_mv=3.0`, both filter modes) on the logic bench's five
model streams (tt, slow, fast, slow at THD -20 and -15 dB). A DWELL of 1, 20, 24 or 28 words ended in FAIL after
three attempts at every corner. A DWELL of 768 words needed a retry on the three slow streams (31,857 words), 1,024
on all but the fast one, and 2,048 to 3,072 on all five.

## Cause

A short dwell leaves 4 to 12 counted cycles a half after the 16 blanked ones, and in the split dwell only a
quarter of the level's symbols count, so some dwell of every window misses its quota and no window passes. A long
dwell is slow the other way: the held outer level steps outward once a rotation, so the level loops need several
rotations, and at 768 words four rotations with the parks and the confirm window no longer fit 20,000 words.

## Fix

The register block clamps DWELL to 64 to 512 words, and a clamped write reads back clamped. In the same runs 32 to
64 words trained in both filter modes within 12,887 words, and 512 words within 17,023 (normal) and 18,057 words
(mirror). The tracking core also keeps a quota of at least one update, so a core used without the register block
never counts a dwell as fed with no update at all.

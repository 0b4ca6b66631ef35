# PRBS7 checker locked on a dead line

## What failed

A lane that decides level 0 on every symbol delivers words of zeros. The checker locked on them and reported the
line as locked and clean. After a real lock, a line that fell to level 0 counted almost nothing: 800,000 symbols of
level 0 gave 24 errors.

## Cause

An all-zero sequence satisfies x^7 + x^6 + 1, so the search found no disagreement and loaded an all-zero generator,
which then matched the dead line exactly. Errors were counted only while locked, so once the lock dropped on a line
that could never relock, ERRORS stopped.

## Fix

- The search does not lock while the received history is all zero.
- A whole word of zeros drops the lock at once. PRBS7 never holds more than six zero bits in a row, and a word of
  sixteen zero bits takes at least five neighbouring-level errors among its eight symbols, so a single slicer error
  next to the longest run of zeros does not drop the lock.
- Counting starts at the first lock after a reset or clear and then never stops. A symbol that could not be compared
  (in a word of zeros, or while the checker is out of lock) counts as an error, so ERRORS keeps rising on a dead or
  broken line and ERRORS over SYMBOLS never understates the error rate.

tests/test_rtl_prbs7.py holds the cases: an all-zero stream never locks, a line that dies after lock counts an
error on every symbol from the first word of zeros, and a line that comes back relocks with every dead and
searching symbol counted.

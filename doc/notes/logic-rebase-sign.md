# Rebase step taken unsigned

## What failed

After the quantile parks the track harness reached RUN with all six data codes at 0 (-345.6 mV) on the clean
±240/±80 mV stream.

## Cause

On leaving TRACK each offset takes the move of its threshold's reference to the confirm window. That move was
declared with the unsigned 1/64 LSB type of the references, so a reference that moved down wrapped to a large
positive step and the offsets went to the bottom of their range.

## Fix

The offset datapath subtracts the window average from the code sum in signed arithmetic, one slicer a cycle, and
the references move once every offset has. The codes now enter RUN at the quantile midpoints (the track harness
tests check them to half a code).

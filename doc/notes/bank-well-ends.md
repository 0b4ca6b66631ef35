# Bank: trim tier wells open at the bank's ends

DRC gave NW.d and NW.e at x = -0.035 um, the bank's left edge, and at its right edge, on the trim tiers' ntap strips.

- Cause: the tier wells and ntap strips run to the column edges so that neighbouring columns share them. At the two ends of the bank the ntap reached the edge of its NWell.
- Fix: the top cell closes each tier well 0.6 um past the end columns.

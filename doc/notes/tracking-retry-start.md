# Tracking: retries from the DAC end codes never converged

## What failed

Started with outer 64 and inner 31 codes on the slow-corner streams (outer level 220 mV, THD −20 and −15 dB, 3 mV noise), all three attempts timed out and the core ended in FAIL. With the retries widened by 8 and 3 LSB from the register values and capped at 31 and 12 LSB, the THD −15 dB stream still needed its second retry.

## Cause

A retry that widens the registered start only moves further from the levels when the registers already hold the end codes. At the 31 and 12 LSB cap the upper threshold starts at about 116 mV, next to the 118 mV level-3 samples of the THD −15 dB stream, so half of them are read as level 2 and the loops take most of an attempt to separate.

## Fix

Each retry widens the start by 8 and 3 LSB but never beyond 27 and 10 LSB, whatever the registers hold, which puts the starting upper threshold near 100 mV. Both streams now reach RUN on the first retry, in 29,741 words.

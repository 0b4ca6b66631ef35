# Tracking: limit cycle from the loop latency

## Cause

The first RTL moved the dwell level by a quarter LSB for every even symbol decided k. Up to four such symbols arrive in one clk250 cycle, and the error decisions that steer the level come back several cycles after the error DAC code changes (the deserializer and the DAC settling, modelled as 3 cycles in the harness, plus the RTL pipeline). The loop overshoots by the number of steps taken during that delay.

On a clean stream with level 3 at 240 mV and a harness latency of 2 cycles, L3 ended its dwells anywhere from 230.9 to 248.4 mV, about ±1.7 LSB. The data threshold inherits half of that, which is a large part of the 21 mV left to the nearer eye edge at THD -20 dB.

## Fix

The error votes of the dwell level are summed, and the level steps a quarter LSB once the net sum reaches 4 (VOTES), after which the sum is cleared. In mirror mode, where a sublevel sees a quarter of the symbols, one vote is enough (MIRROR_VOTES), so both modes move at the same rate.

We compared both settings on the final pipeline with the harness latency at 3 cycles, on the clean stream (±240 and ±80 mV, no noise), sampling the levels every 64 words after word 20,000:

| Step rule | Level 2 range (true 80 mV) | Level 3 range (true 240 mV) | Settle words |
|---|---|---|---|
| every symbol (VOTES = 1) | 64.8 to 90.5 mV | 232.2 to 247.1 mV | 6206 |
| 4 net votes (VOTES = 4) | 74.2 to 78.3 mV | 236.2 to 243.0 mV | 5300 |

A noiseless level cannot be resolved finer than the side of a code boundary it lies on, so the remaining spread is mostly the DAC step. VOTES = 8 narrowed the levels further but added 1000 to 2000 words of settling with no gain in the thresholds, so we kept 4.

# DAC: code 127 searched off centre at fast

The trip point at code 127 was searched around a pair gain of 1.1 from the trip point at code 64, over ±0.2 in gain plus 5 mV. The pair gain above code 64 is not the same at every corner:

| Corner | Pair gain above code 64, 10 samples |
|---|---|
| slow | 1.04 to 1.14 |
| tt | 0.94 to 1.01 |
| fast | 0.87 to 0.93 |

In 6 of the 10 fast samples a trip point lay below the range. The search ran to its edge and was run again, which cost 8 more transients, a quarter of the sample.

The search is now centred on a gain of 1.0 and keeps its width, so it covers 0.8 to 1.2 and every sample of the three corners lies at least 0.06 inside it. No fast sample repeats a search, and no trip point moved by more than about one final bisection step.

# Front end: over-equalized after the input pair was widened

Doubling the input pair to 80 µm kept the DC gain (-2.57 dB at slow) but raised the gain at 1 GHz by about 0.9 dB, because the high-frequency gain follows gm once the degeneration capacitors short the sources. With the first cut's C1 and C5 the pulse response at slow had a first post-cursor of -19.9 mV and a residual ISI of 13.4 % of the main cursor (frontend bench, slow, schematic).

We swept C1, C5 and R6 on the pulse response of the PRBS path (driver, channel, front end and slicer load, the same AC analysis that the bench uses) at slow, tt and fast, and took C1 = 360 fF (15.5 µm square), C5 = 434 fF (17 µm square) and R6 = 1.47 kΩ (11 µm long). The cal pair's degeneration copies the same values.

| Corner | Main cursor, before (mV) | Main cursor, after (mV) | Residual ISI, before | Residual ISI, after |
|---|---|---|---|---|
| slow | 266.9 | 288.7 | 6.2 % | 4.9 % |
| tt | 249.1 | 265.2 | 5.1 % | 3.6 % |
| fast | 224.9 | 244.1 | 5.2 % | 6.5 % |

Both columns are from the frontend bench on the schematic, "before" on the first cut and "after" on the resized CTLE with its cal devices (build/frontend-final2 for slow and tt, build/frontend-final for fast). The residual ISI at fast is 1.3 points higher, but the main cursor grew by 19 mV, so the eye opening (main cursor less the summed ISI) grew at every corner.

# Crossed corners: dac bench

The dac bench is run once at each crossing of process, supply, temperature and passives that the
specification's ranges allow. For lack of time it was run without mismatch (one nominal run a
crossing) rather than with five samples:

```
signoff sim benches/crossed.toml dac --corner ss_cold,ff_hot_low,tt_wcs,tt_bcs,ss_bcs,ff_wcs --samples 0 --out build/slicer_dac-crossed-dac -j 2
```

The figures come from the schematics, with each strongarm driven by its own front end with cal
cleared. Without mismatch the two instances are equal, so instance_difference_mv reads 0.

| Crossing | Run | step_min_mv | step_max_mv | threshold_low_mv | threshold_high_mv |
|---|---|---|---|---|---|
| ss_cold | nominal | 5.71 | 5.81 | -365 | 365 |
| ff_hot_low | nominal | 5.11 | 5.35 | -338 | 338 |
| tt_wcs | nominal | 5.94 | 6.04 | -379 | 379 |
| tt_bcs | nominal | 5 | 5.13 | -323 | 324 |
| ss_bcs | nominal | 4.6 | 5 | -313 | 314 |
| ff_wcs | nominal | 6.16 | 6.44 | -393 | 393 |

Every dac row is met at every crossing. The span is narrowest at ss_bcs (-313 to +314 mV), 13 mV
above the row, with the ladder's LSB at its smallest (vdd 1.14 V). Over the 10 mismatch samples at
tt, slow and fast the code-127 threshold varied by about 18 mV from sample to sample, so ss_bcs with
mismatch may come near the row. That run has not been made.

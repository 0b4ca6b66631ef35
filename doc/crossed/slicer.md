# Crossed corners: slicer bench

The slicer bench is run at each crossing of process, supply, temperature and passives that the
specification's ranges allow, with five fixed-seed mismatch samples each:

```
signoff sim benches/crossed.toml slicer --corner ss_cold,ff_hot_low,tt_wcs,tt_bcs,ss_bcs,ff_wcs --samples 5 --out build/slicer_dac-crossed-slicer -j 1
```

The figures come from the schematics with estimated wire loads, with the strongarm driven by the
front end in cal. Each entry is the range over the five samples.

| Crossing | Samples | offset after trim (mV) | offset before trim (mV) | trim step (mV) | range below code 32 (mV) | range above code 32 (mV) | threshold gain |
|---|---|---|---|---|---|---|---|
| ss_cold | 5 | 0.304 to 1.45 | 5.48 to 13.3 | 1.76 to 1.99 | -63.9 to -56.5 | 54.3 to 61.7 | 1.03 to 1.17 |
| ff_hot_low | 5 | 0.467 to 2.18 | 0.389 to 14 | 2.21 to 2.3 | -74.1 to -71 | 68.4 to 70.9 | 0.969 to 1.02 |
| tt_wcs | 5 | 0.101 to 2.38 | 2.88 to 11.6 | 2.52 to 2.62 | -83.8 to -79.9 | 77.8 to 81.3 | 1.02 to 1.1 |
| tt_bcs | 5 | 0.261 to 1.55 | 1.05 to 11.9 | 1.87 to 1.92 | -61.3 to -59.1 | 58 to 59.6 | 0.871 to 0.927 |
| ss_bcs | 5 | 0.255 to 1.52 | 1.08 to 10.8 | 1.63 to 1.69 | -53.8 to -52.2 | 50.1 to 53 | 0.892 to 0.955 |
| ff_wcs | 5 | 0.102 to 2.73 | 3.65 to 13.2 | 2.76 to 2.9 | -93.4 to -88.2 | 85.9 to 89.4 | 1 to 1.09 |

The offset after trim holds at every crossing (2.73 mV worst, at ff_wcs, against 12 mV). The own
trim-range rows do not:

- slicer_trim_low missed at ss_bcs on all five samples (-52.2 mV worst, against -55 mV),
- slicer_trim_high missed at ss_bcs on all five samples (50.1 mV worst) and at ss_cold on one
  sample (54.3 mV).

The trim step follows the passive corner and the temperature: 1.63 to 1.69 mV at ss_bcs and 2.76
to 2.90 mV at ff_wcs, against 2.17 to 2.26 mV at tt. The largest offset before trim at these
crossings is 14 mV, so the range still covers every sample here with 36 mV to spare, but the rows
are missed and are not mended yet. A unit cell about 12 % stronger would meet them at ss_bcs, at the
cost of a step near 3.2 mV at ff_wcs.

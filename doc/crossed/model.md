# Crossed corners: model bench

The model bench is the model's only bench. It simulates the DAC curve, the front end's static transfer and the pulse response at the corner, then runs the model, the training harness, the mismatch samples and the estimates. We ran it once at every crossing:

```
signoff sim benches/crossed.toml model --corner ss_cold,ff_hot_low,tt_wcs,tt_bcs,ss_bcs,ff_wcs --out build/model-crossed -j 2
```

The figures are from the model, on block results from the schematic. Every error rate is an estimate with 3 mV rms noise and 10 ps rms jitter, in log10.

| Crossing | settle_words | ser_log10 | ser_thd15_log10 | ser_offset6_log10 | ser_mismatch_log10 | outer_level_mv | residual_isi_pct | model_eye_height_mv | budget left, intrinsic / THD -20 (mV) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | no figures: the block runs stopped before the model (see below) |
| ff_hot_low | 9481 | -18.6 | -5.5 | -12.2 | -19.1 | 232.9 | 8.62 | 135.6 | 35.0 / 4.7 |
| tt_wcs | 12812 | -29.9 | -15.0 | -24.4 | -32.5 | 293.4 | 5.80 | 180.9 | 59.8 / 22.9 |
| tt_bcs | 12811 | -18.2 | -7.5 | -12.1 | -17.7 | 244.5 | 9.35 | 142.4 | 36.7 / 4.7 |
| ss_bcs | 11787 | -15.6 | -4.3 | -10.5 | -14.4 | 224.9 | 10.29 | 127.2 | 30.3 / 1.9 |
| ff_wcs | 12811 | -22.2 | -17.1 | -18.3 | -23.7 | 313.0 | 5.25 | 194.0 | 65.7 / 25.6 |

- ss_cold printed no model figure. The front end's static transfer deck (ctle_dc) failed to converge ("source stepping failed"), so the bench stopped before the model ran.
- Every other crossing trained all four cases to RUN and met the error-rate row at THD -20 dB.
- The stretch estimate at THD -15 dB missed -6 at ff_hot_low (-5.5) and ss_bcs (-4.3).
- The residual peak distortion reached 10.3 % at ss_bcs, above the 10 % that the plan holds at the slow corner, and the THD -20 dB budget there has 1.9 mV left on its worst side.
- The outer level reached 313 mV at ff_wcs, above the 310 mV that the plan gives for the fast corner.

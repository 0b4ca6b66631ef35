# Model: error-rate estimate away from the lane's placement

Each model case sampled at its own best phase, so the THD -20 dB and -15 dB estimates were taken at a phase the lane never uses, and the placement error that the budget allows (+-15 ps after the measured clock-path delay) was left out. The design review (section "Review of the logic, model and corners") found that the estimate then did not fall steadily with THD at the slow corner (10^-25.5 at -25 dB, 10^-40.8 at -20 dB), because each THD moved the phase. We did not rerun that sweep on the old code.

- Cause: the phase of the estimate was an output of each case, not the lane's placement.
- Fix: every case (THD -20 dB and -15 dB, the 6 mV offset case and the mismatch case) samples about the intrinsic placement and takes the worse of the clocks 15 ps early and 15 ps late. The lane script passes the placement to the THD cases. A test sweeps the model from THD -25 to -12 dB in 1 dB steps on a two-tap pulse and in six steps on the slow corner inputs of tests/cases/corners, with thresholds midway between the tracked levels, and the estimate rises at every step.

The model bench (schematic, `signoff sim signoff/fuspam.toml model --corner C`, pulse with the slicers' dip still in it) now gives these estimates, against the README's run of 609662f at each case's best phase:

| Estimate (log10) | tt | slow | fast |
|---|---|---|---|
| THD -20 dB, worse side (early, late) | -14.6 (-18.9, -14.6) | -27.0 (-33.4, -27.0) | -16.2 (-16.2, -16.2) |
| THD -20 dB at the best phase, 609662f | -25.3 | -40.8 | -18.0 |
| THD -15 dB, worse side | -2.7 | -10.5 | -3.2 |
| THD -15 dB at the best phase, 609662f | -13.6 | -18.7 | -4.9 |

Estimates on trained codes move in DAC steps of about 6 mV, so they need not be monotonic in THD even now. On the tt pulse the thresholds midway between the tracked levels, rounded to the DAC, gave 10^-28.5 at THD -24 dB and 10^-29.2 at -23 dB (model, run by hand with `model/lane_model.py` on the tt bench's block results).

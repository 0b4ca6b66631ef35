# Lane model

The model predicts the eye at the slicer inputs, the clock phase for each bank and a symbol error rate estimate from block simulations made at the corner. It is a peak-distortion model built on one pulse response. The voltage of symbol n sampled at phase t after its start at the driver is

    x(n, t) = sum over k of a(n-k) h(t + kT),   v = x - alpha x^3

where a are the driver levels (-400, -133.3, +133.3, +400 mV), h is the pulse response per mV of driver level and T is the 500 ps UI. The cubic is referred to the slicer input, so alpha*A^2 with A the outer level sets the THD.

## Inputs

| File | Contents | Checks that fail the run |
|---|---|---|
| pulse.txt | `# amplitude_mv`, `# ui_ps`, `# t0_ps` header, then `time_s v_mV` rows of the slicer-input response to one symbol | missing header, time not in seconds, response not in mV, fewer than 3 samples before t0, record not settled to 5 % of the peak in its last UI |
| ctle_dc.txt | `vin_mV vout_mV`, pad to slicer input | sweep not rising or not crossing zero, values in volts |
| dac_curve.txt | 128 lines `code threshold_mV` | other than codes 0 to 127 in order, span under 20 mV |
| codes.txt | `name value` lines from the harness | any of dac_e0 to dac_o2 missing or outside 0 to 127 |

The baseline is the median of the samples before t0. It is removed before h is divided by the amplitude, so a pulse at level 2 on a level 1 background works as well as one on zero.

## Eye and phases

The eye is taken on one period of PRBS7 (127 symbols) in steady state, swept in 1 ps steps. For each phase the height of eye i is the lowest sample of level i+1 less the highest sample of level i.

- The eye centre is the phase where the smallest of the three heights is largest.
- The worst eye is the one whose best height over phase is smallest, and its height is that best height.
- The width is the fraction of the one-UI window around the centre where the worst eye's height is positive.

The transistor waveform is measured the same way. The latency is found first by cross-correlating the waveform with the sent symbols held for one UI each (searched from 0 to 20 ns), and the phase sweep is then centred on it.

Each bank's clock leads the eye centre by its own measured clock-pin-to-sampling delay, so both banks sample at the centre. With `--clock-ps` the model instead assumes that ckn is the complement of ckp, and the odd bank then samples at the ckp phase plus the odd delay.

Alpha comes from a least-squares fit of c0 + c1 Vin + c2 Vin^2 + c3 Vin^3 to the static transfer within the input range that reaches the outer level, referred to the output as -c3/c1^3. With `--thd-db` it is set from the THD instead. The outer level is 400 mV times h at the linear eye centre.

## Error rate estimate

The estimate is statistical and is always called an estimate. Every symbol of two PRBS7 periods (so each pattern falls in both banks) gets Gaussian noise of sigma^2 = sigma_n^2 + (s sigma_j)^2, where s is the local slope of v at its sampling instant. The chance that it crosses its upper and lower threshold is summed and averaged in the log domain, so rates far below 1e-300 are still reported. Defaults are 3 mV rms noise and 10 ps rms jitter. Thresholds come from the harness codes through the DAC curve.

Slicer offsets are applied in two ways:

- `--offset-mv X` moves every data slicer by X in whichever direction raises the rate more, each slicer tried alone.
- `--offsets-mv` adds six given offsets (e0 e1 e2 o0 o1 o2).

## Command line

    lane_model.py [eye] --pulse F --ctle F --dac F --delay-even PS --delay-odd PS --symbols N --out DIR
                        [--thd-db X] [--clock-ps PS] [--noise-mv 3] [--jitter-ps 10]
    lane_model.py estimate --out DIR --codes F [--thd-db X] [--noise-mv 3] [--jitter-ps 10]
                        [--offset-mv X | --offsets-mv E0 E1 E2 O0 O1 O2]

The eye run writes DIR/stream.txt (one `v_mV` a line, first symbol even) and DIR/model_inputs.txt, from which the estimate takes any input it is not given. Both exit non-zero with a message on a missing or garbled input and print no figure.

| Figure | Meaning |
|---|---|
| model_eye_height_mv, model_eye_width_ui, model_worst_eye | worst eye on PRBS7 with the cubic (eye 0 lowest) |
| eye_center_ps | sampling instant after the symbol starts at the driver, channel latency included |
| phase_even_ps, phase_odd_ps | clock phase of each bank, the eye centre less that bank's delay |
| sample_phase_even_ps, sample_phase_odd_ps | phases used for the stream |
| clock_phase_ps | ckp phase, printed only with `--clock-ps` |
| pd_eye_height_mv | worst-case eye from the sum of absolute cursors |
| main_cursor_mv | pulse amplitude times h at the eye centre |
| outer_level_mv | 400 mV times h at the linear eye centre |
| alpha, thd_db | cubic referred to the slicer input (1/mV^2) and its THD at the outer level |
| ideal_ser_log10 | estimate with thresholds midway between each bank's median levels, rounded to the DAC |
| margin_mv | smallest distance from those unrounded thresholds to the nearer eye edge |
| budget_left_mv | margin less 6 mV residual offset and 4.75 sigma of noise |
| eye_mid_{e,o}{0,1,2}_mv, _code | middle of each eye opening per bank, and the nearest DAC code |
| ser_log10 (estimate) | estimated log10 symbol error rate, with noise_mv, jitter_ps, offset_mv and thd_db |

## Measurements on the transistor lane

`measure.py` holds the symbol compare, the energy per bit and a command line for the eye of a slicer-input waveform.

- Words are decoded with word[15:14] as the oldest symbol, Gray MSB first (00, 01, 11, 10 for levels 0 to 3). The compare searches the lag with the fewest errors and counts errors over a fixed window. A window that runs past the received symbols fails.
- Energy is the trapezoidal integral of current times voltage over the window, divided by the bits at 4 Gb/s. The ngspice branch current of a supply source is negated on reading, and an energy that is not positive fails as a reversed sign.

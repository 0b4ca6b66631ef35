# Lane model

The model predicts the eye at the slicer inputs, the clock phase for each bank, a voltage and timing budget and a symbol error rate estimate from block simulations made at the corner. It is a peak-distortion model built on one pulse response. The voltage of symbol n sampled at phase t after its start at the driver is

    x(n, t) = sum over k of a(n-k) h(t + kT),   v = x - alpha x^3

where a are the driver levels (-400, -133.3, +133.3, +400 mV), h is the pulse response per mV of driver level and T is the 500 ps UI. The cubic is referred to the slicer input, so alpha*A^2 with A the outer level sets the THD.

## Inputs

| File | Contents | Checks that fail the run |
|---|---|---|
| pulse.txt | `# amplitude_mv`, `# ui_ps`, `# t0_ps` header, then `time_s v_mV` rows of the slicer-input response to one symbol | missing header, time not in seconds, response not in mV, fewer than 3 samples before t0, record not settled to 5 % of the peak in its last UI |
| ctle_dc.txt | `vin_mV vout_mV`, pad to slicer input | sweep not rising or not crossing zero, values in volts |
| dac_curve.txt | 128 lines `code threshold_mV`, or `code e0 e1 e2 o0 o1 o2 err` with a curve per slicer | other than codes 0 to 127 in order, other than 2 or 8 columns, span under 20 mV |
| codes.txt | `name value` lines from the harness | any of dac_e0 to dac_err missing or outside 0 to 127, trims given for some slicers only |
| offsets | `SLICER OFFSET_MV [GAIN]` lines, as given to the harness | unknown slicer, a value that is not a number, gain outside 0.5 to 2 |

The baseline is the median of the samples before t0. It is removed before h is divided by the amplitude, so a pulse at level 2 on a level 1 background works as well as one on zero.

## Eye and phases

The eye is taken on one period of PRBS7 (127 symbols) in steady state, swept in 1 ps steps. For each phase the height of eye i is the lowest sample of level i+1 less the highest sample of level i.

- The best phase is where the smallest of the three heights is largest.
- The worst eye is the one whose best height over phase is smallest, and its height is that best height.
- The width is the fraction of the one-UI window around the best phase where the worst eye's height is positive.

The transistor waveform is measured the same way. The latency is found first by cross-correlating the waveform with the sent symbols held for one UI each (searched from 0 to 20 ns), and the phase sweep is then centred on it.

## Placement

The sampling phase is placed once, on the intrinsic front end, at the midpoint of the worst eye's width at half its height, taken to 0.1 ps. It is found on the eye over the whole sweep of two UI about the pulse peak, since a half-height crossing can lie outside the one UI about the best phase. The best phase is not used, because a narrow dip on the eye top moves it by tens of ps while the half-height crossings stay where they are. The lane judges its placement on the same centre of the transistor eye. A run on the same inputs returns the same phase.

The THD cases do not place themselves. The lane script passes them the intrinsic placement (`--place-ps`), since the lane places its clocks once and the front end's compression does not move them. A THD case run without it finds the intrinsic placement itself, from the eye with the CTLE's own cubic. Every figure of a case, its stream for the training harness, its budget and its estimates are taken at the placement.

Each bank's clock leads the placement by its own measured clock-pin-to-sampling delay, so both banks sample there. Without the delays (the model bench leaves out the delay deck) both banks sample at the placement and no clock phase is printed. With `--clock-ps` the model instead assumes that ckn is the complement of ckp, and the odd bank then samples at the ckp phase plus the odd delay.

## Compression and THD

For the intrinsic case alpha comes from a least-squares fit of c0 + c1 Vin + c2 Vin^2 + c3 Vin^3 to the static transfer, within the input range that reaches the outer level at the linear eye's best phase, referred to the output as -c3/c1^3. With `--thd-db` it is set instead so that a 1 GHz sine whose peak is the outer level has that THD, alpha A^2 = 4T/(1 + 3T) for a THD ratio T (0.3077 at -20 dB). A is the mean level-3 sample ahead of the cubic at the sampling phases, over two PRBS7 periods in both banks.

The printed `thd_db` is computed on its own from the cubic, at the mean level-3 sample of the estimate's own PRBS7 sample set with the cubic left out, at the placement. It does not reuse the amplitude that alpha was set on, so an alpha set on another amplitude or at another phase shows in the figure. `outer_level_mv` stays 400 mV times the main cursor at the placement, which is the figure of the outer-level row.

## Error rate estimate

The estimate is statistical and is always called an estimate. Noise is Gaussian (3 mV rms in the lane script) and is added to the sample. Jitter is Gaussian in time (10 ps rms) and is integrated numerically over the model's own waveform: each symbol's voltage is evaluated at every point of a grid around its sampling instant, in steps of a tenth of a sigma, and the chance of crossing its threshold is averaged over the grid with Gaussian weights. The grid starts at +-8 sigma and is widened until the two tails it leaves out lie two decades below the estimate (20 sigma at most), so a rate of 1e-30 is taken out to about 12 sigma where the waveform curves. The slope at the centre is never used.

The estimate is made with both clocks 15 ps early and 15 ps late, the placement error that the budget allows after the measured clock-path delay, and the worse side is printed. Every case samples about the intrinsic placement, including the THD, offset and mismatch cases.

On each side two sets of symbols are estimated, and `ser_log10` is the worst of the four:

- PRBS7: every symbol of two PRBS7 periods, each sampled by its own bank, so every pattern falls in both banks.
- Every ISI pattern: all 4^6 combinations of the main cursor and the five largest other cursors of the pulse's span (pre- and post-cursors alike, those under 0.2 % of the main cursor left out), equally likely, in both banks. The cursors that are not enumerated are added at their worst, toward the threshold in question, after the cubic.

Chances are summed in the log domain, so rates far below 1e-300 are still reported. A symbol that crosses both neighbours is counted twice, which only matters near 1e-1.

Each slicer's threshold is the one the harness applied: gain times its DAC curve at its code, plus its offset at mid trim, plus (trim - 32) times the trim step. Two more offset cases are estimated:

- `--offset-mv 6` moves every data slicer by 6 mV in whichever direction raises the rate more, each slicer tried alone. This is the harmful-offset case of the review (R4), printed as `ser_offset6_log10`.
- `--offsets` with an eight-column `--dac` gives each slicer its own offset and curve. This is the mismatch case below.

`--even-thresholds` replaces the six data codes by those that bring each slicer nearest to 0 and +-2/3 of the outer level that the tracking settled on (level3 in the harness's codes file), with the trained trims and offsets kept. These are the thresholds of a receiver that spaces them evenly for levels at +-L and +-L/3. The lane script prints this estimate at THD -20 dB as `ser_even_log10` beside the tracked `ser_log10`, which shows what tracking buys at the corner.

Thresholds on DAC codes move in steps of about 6 mV, so an estimate on trained codes need not fall monotonically with THD even though the model's eye does. The tests sweep THD from -25 to -12 dB with the thresholds unrounded midway between the tracked levels, where it does.

## Budget

The budget is counted at the placement, per eye and per side, for the intrinsic front end and for THD -20 dB. Each level after compression is the main cursor alone through the cubic. At peak distortion a level reaches as far as the sum of all other cursors at 400 mV allows, and each threshold sits midway between the levels that the tracking settles on (the median of the even bank's samples). The side of an eye is the distance from its threshold to the nearer edge of the level above (upper) or below (lower).

| Term | Printed as | Source |
|---|---|---|
| Levels after compression | budget_CASE_level0_mv .. level3_mv | model |
| Eye height at peak distortion | budget_CASE_pd_eye0_mv .. eye2_mv | model |
| Threshold to the edge | budget_CASE_eyeE_lower_edge_mv, _upper_edge_mv | model |
| Residual offset after trim | budget_CASE_offset_mv | design value, 6 mV |
| Noise at 1e-6 | budget_CASE_noise_mv | 4.75 times the rms noise |
| Left over | budget_CASE_eyeE_SIDE_left_mv, budget_CASE_left_mv (worst side) | edge less offset and noise |
| Eye width at peak distortion | budget_CASE_width_ps | model, worst eye |
| Jitter at 1e-6 | budget_CASE_jitter_ps | 2 times 4.75 times the rms jitter |
| Aperture, placement error | budget_CASE_aperture_ps, _placement_ps | design values, 25 ps and 30 ps (+-15 ps) |
| Timing left over | budget_CASE_timing_left_ps | width less the three terms |

`residual_isi_pct` is the sum of the absolute ISI cursors at the sampling instant as a percentage of the main cursor, on the intrinsic front end. Own rows hold it at 10 % or less and the outer level at 220 mV or more at the slow corner, the values the plan's budget is counted from. These figures, with the eye, the budget and the estimate, move first when the CTLE loses its peaking, for example with a degeneration capacitor ten times too small. That fault has not been run on the model bench yet.

## Training in the lane script

The lane script runs three model cases and closes the real logic around each of them with the training harness: the intrinsic front end, THD -20 dB and THD -15 dB. The harness replays two PRBS7 periods of slicer-input voltages with 3 mV rms noise and trains for at most 66,000 words, which holds a calibration and three tracking attempts. The three cases run side by side, and so do the four estimates.

- The intrinsic and THD -20 dB cases must reach RUN. A harness exit status of 3, a state other than RUN, or a settle or CAL count that is missing or negative stops the bench with a non-zero exit. Any other non-zero status is an input error and stops it too.
- The THD -15 dB case is a stretch row and never stops the bench. It prints `trained_thd15` and, when training failed, the estimate on the codes the logic was left with. If the harness left no codes, or codes that give no estimate, the figure is printed as 0 (a rate of one).
- The codes and trims of the intrinsic case go to the transistor lane.

The intrinsic eye runs first, and the THD cases start when its placement is known. The intrinsic training starts at the same time.

Printed figures: `settle_words`, `threshold_settle_words` and `cal_words` (THD -20 dB), `settle_words_intrinsic`, `settle_words_mismatch`, `ser_log10` with `ser_prbs_log10`, `ser_patterns_log10`, `ser_early_log10` and `ser_late_log10`, `ser_thd15_log10`, `ser_offset6_log10`, `ser_mismatch_log10`, `ser_even_log10`, and `placement_ps`, `thd_db`, `sampled_outer_level_mv`, `noise_mv`, `jitter_ps`, `jitter_sigmas`, `isi_cursors` and `isi_residual_mv` as the THD -20 dB estimate used them. From the intrinsic eye it prints `eye_center_ps` (the placement), `best_phase_ps`, `model_eye_height_mv` and `model_eye_height_placed_mv`.

## Settle figures

Three counts describe how long training took, all in 32-bit words (two cycles of clk250):

| Figure | From | To | Source |
|---|---|---|---|
| settle_words | first INIT, retries included | RUN | SETTLE_WORDS register |
| threshold_settle_words | first INIT | end of the last word in which a data code was more than one code from its code at RUN, parks left out | data codes on dac_code, every cycle |
| cal_words | start of calibration | its end | CAL_WORDS register |

The settle row holds settle_words, the stricter of the two settle counts. It follows the sequencer's schedule (the level blocks, the parks and the 2,048-word confirm window), so it moves only in whole level blocks and reads the same at every corner where the levels take the same number of blocks. threshold_settle_words shows when the six data thresholds reached the codes they hold in RUN, and it moves with the stream. The error slicer's code is not counted, because it keeps tracking in RUN.

The harness counts threshold_settle_words from the codes the logic drives, from STATUS and from the TRACK phase in TRACK_STATUS4 (0x34), which it reads in turn with STATUS. INIT is taken to begin in the cycle after the last STATUS read that did not show it, so a late read can only lengthen the count. The codes at RUN are those driven in the cycle of the first read that shows RUN. The quantile parks, in which the data slicers are moved onto their neighbouring levels one at a time to measure their own midpoints, are left out. A cycle counts as parked only when the phase reads before and after it both show the quantile loops, and a park keeps the 16 cycles after it, in which the logic writes the six data codes back one a cycle.

When training ends without RUN, the harness prints and writes all three figures as -1, and the lane script stops the bench for the intrinsic, THD -20 dB and mismatch cases.

## Mismatch case

Levels are measured through the error slicer and applied through six other slicers, each with its own offset and DAC gain (R7). The lane script measures seven mismatch samples at its own corner: one deck a slicer, each a DAC and a slicer with its latch, with the corner's mismatch libraries and its own fixed seed (11 to 17). The seven ngspice processes run side by side while the model cases train.

Each deck sweeps the 128 codes at DC, then bisects the slicer's trip point at codes 64, 0 and 127 with the inputs at 0.708 vdd through 350 ohm and the trim at 32, as the shared DAC curve deck does. The offset at mid trim is the trip point at code 64 less the pair gain times the DAC output there, and the curve is the DAC output times the pair gain of its half of the codes, with that offset taken out. `model/mismatch.py` writes the decks and joins the results into an eight-column curve file and an offsets file, which the harness and the estimate both read. The THD -20 dB stream is then trained and estimated on them.

## Results

All figures below are from the model, on block results from the schematic with the even bank's layout extracted, printed by the model bench of the clean-clone run of commit 3bfc842 that the README names (`signoff run signoff/fuspam.toml` inside `bash .ci/run`, model bench at each corner).

| Figure | tt | slow | fast |
|---|---|---|---|
| settle_words (THD -20 dB), threshold_settle_words, cal_words | 12882, 6211, 1491 | 12884, 6213, 1531 | 11848, 5177, 1491 |
| settle_words_intrinsic, settle_words_thd15, settle_words_mismatch | 12882, 11848, 11848 | 12884, 11850, 12884 | 12882, 11848, 9780 |
| ser_log10 (THD -20 dB), over PRBS7 and over every pattern | -21.3, -34.9 and -21.3 | -28.7, -41.5 and -28.7 | -14.7, -28.3 and -14.7 |
| ser_thd15_log10 | -6.6 | -6.7 | -3.1 |
| ser_offset6_log10 | -14.7 | -20.4 | -9.5 |
| ser_mismatch_log10 | -23.3 | -26.7 | -13.7 |
| jitter_sigmas, isi_cursors, isi_residual_mv | 14, 6, 9.7 mV | 15, 6, 8.9 mV | 13, 6, 11.0 mV |
| model_eye_height_mv, model_eye_width_ui, pd_eye_height_mv | 168.1, 0.678, 150.1 | 179.1, 0.668, 161.3 | 154.9, 0.69, 131.7 |
| outer_level_mv, residual_isi_pct, thd_intrinsic_db | 262.0, 6.2 %, -51.7 dB | 285.0, 6.6 %, -52.3 dB | 240.8, 9.7 %, -52.3 dB |
| voltage left at THD -20 dB, worst side | 13.7 mV | 16.2 mV | 3.5 mV |
| timing left at THD -20 dB | 180.9 ps | 176.9 ps | 185.9 ps |

threshold_settle_words reads 6,211, 6,213 and 5,177 words at tt, slow and fast. The quantile parks move the data codes by more than one code, so the last word outside the parks at which a code was that far from its RUN value is the end of the level phase. On synthetic streams the figure moves with the outer level (tests/test_settle_figures.py).

At the slow corner the seven mismatch samples had offsets at mid trim of 15.1, -7.6, -16.1, -7.6, 1.7, 13.6 and 6.5 mV (e0 to err), and their DAC curves differed from the error slicer's by up to 11.4 mV (mismatch_curve_spread_mv).

The training trace at THD -20 dB is plotted in doc/plots/training_slow.png, drawn from the slow corner of the clean-clone run of commit 1b4a4df (model on schematic block runs, before the even bank was drawn), with `model/plot_training.py build/signoff/fuspam/spec/model/slow/thd20/trace.txt doc/plots/training_slow.png --title TEXT`. Calibration runs for the first 1,600 words, with the data thresholds parked at the DAC ends while their neighbours are trimmed. The levels start low and step out to the received levels by about 4,600 words, each data slicer is then parked in turn on its two neighbouring levels, and RUN follows the confirm window (SETTLE_WORDS 11,850 in that run).

## Command line

    lane_model.py [eye] --pulse F --ctle F --dac F [--delay-even PS --delay-odd PS] --symbols N --out DIR
                        [--thd-db X] [--place-ps PS] [--clock-ps PS] [--noise-mv 3] [--jitter-ps 10]
    lane_model.py estimate --out DIR --codes F [--dac F] [--offsets F] [--trim-step-mv 1.5]
                        [--offset-mv X] [--even-thresholds] [--thd-db X] [--noise-mv 3] [--jitter-ps 10]
    mismatch.py decks --header F --netlist F --out DIR
    mismatch.py combine --dir DIR
    plot_training.py TRACE PNG --title TEXT

The eye run writes DIR/stream.txt (one `v_mV` a line, first symbol even) and DIR/model_inputs.txt, from which the estimate takes any input it is not given, the placement included. Every command exits non-zero with a message on a missing or garbled input and prints no figure.

| Figure | Meaning |
|---|---|
| model_eye_height_mv, model_eye_width_ui, model_worst_eye | worst eye on PRBS7 with the cubic at its best phase (eye 0 lowest) |
| model_eye_height_placed_mv | smallest of the three eyes at the sampling phases |
| eye_center_ps | placement, after the even symbol starts at the driver, channel latency included |
| best_phase_ps | phase where the smallest of the three eyes is largest |
| phase_even_ps, phase_odd_ps | clock phase of each bank, the placement less that bank's delay (only with the delays) |
| sample_phase_even_ps, sample_phase_odd_ps | phases used for the stream |
| pd_eye_height_mv | worst-case eye from the sum of absolute cursors |
| main_cursor_mv, outer_level_mv | pulse amplitude and 400 mV times h at the placement |
| sampled_outer_level_mv | mean level-3 sample ahead of the cubic at the sampling phases |
| alpha, thd_db | cubic referred to the slicer input (1/mV^2) and its THD at sampled_outer_level_mv |
| ideal_ser_log10 | estimate with thresholds midway between each bank's median levels, rounded to the DAC, worse side |
| margin_mv | smallest distance from those unrounded thresholds to the nearer eye edge on PRBS7 |
| residual_isi_pct, budget_* | budget, see above |
| eye_mid_{e,o}{0,1,2}_mv, _code | middle of each eye opening per bank, and the nearest DAC code |
| ser_log10, ser_prbs_log10, ser_patterns_log10 (estimate) | estimated log10 symbol error rate, worst of both sets and both sides, and each set on its worse side |
| ser_early_log10, ser_late_log10 (estimate) | each side, clocks 15 ps early and late |
| placement_ps, placement_allowance_ps (estimate) | phase estimated about and the shift to each side |
| jitter_sigmas, isi_cursors, isi_residual_mv (estimate) | jitter cut-off used, cursors enumerated (main included) and worst sum of those left out on the worse side |

## Measurements on the transistor lane

`measure.py` holds the symbol compare, the energy per bit and a command line for the eye of a slicer-input waveform.

- Words are decoded with word[15:14] as the oldest symbol, Gray MSB first (00, 01, 11, 10 for levels 0 to 3). The compare searches the lag with the fewest errors and counts errors over a fixed window. A window that runs past the received symbols fails.
- Energy is the trapezoidal integral of current times voltage over the window, divided by the bits at 4 Gb/s. The ngspice branch current of a supply source is negated on reading, and an energy that is not positive fails as a reversed sign.

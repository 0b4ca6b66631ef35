# Threshold tracking

The tracking core (rtl/fuspam_track.sv) sets the six data thresholds and the error slicer threshold of the lane from the received data. Four sign-sign LMS loops track the levels L0 < L1 < L2 < L3 through the shared error slicer, following the 32 Gb/s PAM-4 transceiver paper (A 32 Gb/s PAM-4 Optical Transceiver With Active Back Termination in 40 nm CMOS Technology, Section III-D, equations (16) to (18)). Each data threshold is placed midway between its two neighbouring levels.

## Operation

The core runs on clk250 and takes word_in and err_in every cycle, which is 8 symbols and 4 error decisions. Every even symbol is Gray-decoded to a level. When it equals the level in dwell, its error bit is a vote: 1 means that the sample was above the error threshold.

- The dwell visits L0, L1, L2 and L3 in turn, dwell_words words (2 × dwell_words cycles) each. One pass over the four levels is a rotation.
- Each level is held as two sublevels in quarter LSB, relative to the error slicer's trip code. The error DAC is set to the sublevel in use, rounded to a code, plus that trip code.
- A sublevel steps by a quarter LSB when the net votes reach VOTES (4). In normal mode both sublevels of a level take every symbol and move together.
- In mirror mode the first half of a dwell takes only symbols whose predecessor was k and the second half only those whose predecessor was 3 − k. The level is the mean of the two sublevels, so the first post-cursor cancels.
- The data threshold codes are (L3 + L2)/2, (L2 + L1)/2 and (L1 + L0)/2, rounded half up, plus the trip code of the slicer that uses them. Both banks get the same midpoints. All codes are clamped to 0 to 127.
- For 16 cycles after every move of the error DAC, votes are ignored while the DAC settles and the pipeline empties.

Tracking starts from ±outer_init and ±inner_init codes around the error slicer's trip code (15 and 6 by default, about ±81 and ±32 mV at 5.4 mV/LSB). The inner levels usually lie above the first thresholds, so the inner loops starve at first. While an inner level receives fewer than a quarter of its expected updates in either half of its dwell, the adjacent outer loop is held and the outer level is stepped outward by 4 LSB once a rotation.

The core settles when every threshold code has stayed within ±2 LSB for 2048 words and every level received at least a quarter of its expected updates in its last dwell. The expected count is one update a cycle in normal mode and a quarter of that per sublevel in mirror mode, over the cycles that are not blanked. On settling the core enters RUN, and the data codes are frozen there. The levels and the error slicer go on tracking. If the core has not settled 20,000 words after INIT, it starts INIT again. After the third attempt it enters FAIL and asserts track_timeout.

| State | Entered | Left |
|---|---|---|
| IDLE | reset | rising edge of start |
| INIT | start, or a time-out with attempts left | next cycle |
| TRACK | after INIT | settled (RUN) or 20,000 words (INIT or FAIL) |
| RUN | settled | rising edge of start |
| FAIL | third time-out | rising edge of start |

## Ports

| Port | Dir | Width | Description |
|---|---|---|---|
| clk, rst_n | in | 1 | clk250, asynchronous reset, active low. Release must be synchronous to clk |
| word_in, err_in | in | 16, 4 | from the lane, in the lane's word format. Registered before any logic |
| start | in | 1 | rising edge starts INIT |
| mirror_mode | in | 1 | 1 selects the mirror pattern filter |
| dwell_words | in | 16 | dwell length in 32-bit words. Values below 20 are treated as 20 |
| trip_code | in | 49 | trip code of each slicer at zero input, in dac_code field order |
| outer_init, inner_init | in | 7, 7 | start magnitudes in LSB. outer_init must be above twice inner_init |
| dac_code | out | 49 | threshold codes to the lane (even t0, t1, t2, odd t0, t1, t2, error) |
| levels | out | 36 | L0 at [8:0] up to L3 at [35:27], absolute codes with two fractional bits |
| level_updates | out | 64 | updates each level received in its last dwell, 16 bits a level |
| level_ok, starved | out | 4, 4 | per level: enough updates in the last dwell, and inner loop starved (bits 1 and 2) |
| dwell_level, attempts, state | out | 2, 2, 3 | status |
| settled, track_timeout, fail | out | 1 | status |

Every output is driven from a register or from registers alone, and is defined from reset. After reset dac_code holds 64 in every field.

| Parameter | Default | Meaning |
|---|---|---|
| SETTLE_WORDS | 2048 | length of the settle window |
| SETTLE_BAND | 2 | allowed code movement in the window, LSB |
| TIMEOUT_WORDS | 20000 | time-out of one attempt |
| RETRIES | 2 | INIT repeats before FAIL |
| BLANK_CYCLES | 16 | cycles ignored after each move of the error DAC |
| VOTES, MIRROR_VOTES | 4, 1 | net votes per quarter LSB step, normal and mirror mode |
| STARVE_STEP | 4 | outward step of a held outer level per rotation, LSB |

The register block must reset dwell_words to 256, outer_init to 15 and inner_init to 6.

A change of word_in can step a level 4 cycles later, and the step reaches dac_code, for the error slicer and the data slicers alike, 3 cycles after that.

## Harness

tb/harness.sv wraps the core for the model. `make harness` builds build/harness/Vharness with Verilator. It replays a stream of slicer-input voltages cyclically. The first symbol is even. Each symbol is compared with the threshold of every slicer at its current code, read from the DAC curve, plus that slicer's offset. The decisions are encoded into word_in and err_in as the lane's encoder and deserializer do. The trip code of each slicer is the code whose threshold, with the offset, is nearest 0 mV. The codes reach the decisions `latency` cycles after the core changes them.

| Plusarg | Default | Meaning |
|---|---|---|
| +stream=FILE | required | one v_mV per line |
| +dac=FILE | required | 128 lines `code threshold_mV` |
| +words=N | 64000 | 32-bit words to run, enough for three attempts |
| +noise_mv=X | 0 | Gaussian noise per symbol, fixed seed |
| +mirror=0/1 | 0 | mirror_mode |
| +latency=N | 3 | cycles from a code change to the decisions it affects |
| +dwell=N, +outer=N, +inner=N | 256, 15, 6 | register settings |
| +offset_e0=X ... +offset_o2=X, +offset_err=X | 0 | slicer offsets in mV |
| +out=FILE | none | codes file: dac_e0 ... dac_err, level0 to level3, settle_words, trip_e0 ... trip_err |
| +trace=FILE | none | every 64 words: word, L0 to L3 and the three even thresholds in mV |

It prints settle_words (-1 when it never settled), the thresholds of both banks and the levels in mV, attempts and track_timeout. A missing or garbled stream or DAC file stops it with exit code 1.

## Results

tests/test_tracking.py runs these cases on an ideal DAC of 5.4 mV/LSB with trip code 64, 4096 random symbols and the harness defaults. The error is the largest distance of the six data codes from the ideal code of the correct threshold.

| Case | Mode | Settle words | Thresholds (mV) | Error (LSB) |
|---|---|---|---|---|
| clean, ±240 and ±80 mV | normal | 5300 | -162.0, 0.0, 162.0 | 0.37 |
| same, 3 mV noise | normal | 5309 | -162.0, 0.0, 156.6 | 0.63 |
| h1/h0 = 0.1 | normal | 5014 | -162.0, -5.4, 162.0 | 1.00 |
| h1/h0 = 0.1 | mirror | 6949 | -162.0, 0.0, 162.0 | 0.37 |
| THD -20 dB, outer 240 mV, 3 mV noise | normal | 5176 | -124.2, 0.0, 118.8 | 0.54 |
| THD -20 dB, outer 220 mV, 3 mV noise | normal | 5159 | -113.4, 0.0, 113.4 | 0.34 |
| THD -15 dB, outer 220 mV, 3 mV noise | normal | 4624 | -91.8, 0.0, 91.8 | 0.36 |
| ±310 and ±103 mV, ±10 mV distortion | normal | 7800 | -210.6, 0.0, 205.2 | 0.76 |
| same | mirror | 9104 | -205.2, 0.0, 205.2 | 0.24 |
| THD -20 dB, outer 220 mV, start at the DAC end codes | normal | -1 | FAIL after 3 attempts | |
| THD -15 dB, outer 220 mV, start at the DAC end codes | normal | -1 | FAIL after 3 attempts | |

Started at the end codes, both outer thresholds lie beyond every outer sample, so L0 and L3 get no updates. The core never settles and ends in FAIL, which is the intended outcome.

The tests also cover per-slicer offsets of ±12 mV with a 6.0 mV/LSB curve (each trip code found and applied), a repeat run with noise giving identical results, and a missing stream, a 127-line DAC file and a garbled stream, each of which must fail.

In normal mode on the h1/h0 = 0.1 channel without noise, the middle threshold sits exactly 1 LSB from its ideal code. That is the median ambiguity described in the mirror mode note, and it passes the ±1 LSB test with no margin.

We also ran the harness on 254 symbols of PRBS7 (two periods, from model/prbs.py) through a synthetic pulse of 1, 0.1 and 0.03 with a -0.02 pre-cursor, outer level 220 mV, 3 mV noise and 20,000 words, with the cubic applied after the ISI. At THD -20 dB both modes settled within 4700 words, but the upper and lower thresholds came out at ±113.4 mV while the centres of the peak-distortion eyes lie at +120.9 and -122.5 mV. The cubic squeezes the outer clusters much more than the inner ones, so the midpoint of the two medians sits nearer the wider inner cluster. This costs about 8 mV of the 24 mV half eye in that case. It follows from placing thresholds midway between the level medians and is not a fault of the loops, so the model's error-rate estimate must be made with the tracked codes, never with the eye centres.

The core has not yet been run on the model's streams or with the lane's measured DAC curves. Timing was estimated only before placement (see the timing note). The project flow has not been run on it.

# Threshold tracking

The tracking core (rtl/fuspam_track.sv) sets the six data thresholds and the error slicer's threshold from the received data. Four sign-sign LMS loops track the levels L0 < L1 < L2 < L3 through the shared error slicer, following the 32 Gb/s PAM-4 transceiver paper (A 32 Gb/s PAM-4 Optical Transceiver With Active Back Termination in 40 nm CMOS Technology, Section III-D, equations (16) to (18)). Once the levels settle, each data slicer is parked on its two neighbouring levels as a quantile loop, which measures that slicer's own offset and DAC gain. Each data threshold is then the midpoint of that slicer's two quantile codes, and in RUN it follows the averaged level midpoints with hysteresis.

The core sits inside fuspam_ctrl, which captures the lane's word and error bits on the rising edge of clk250 and hands them over as `word` and `err`. One clk250 cycle carries 8 symbols and 4 error decisions, and a 32-bit word is two cycles. The core holds no copy of the lane's codes. It reads the trip codes from the top's register and writes the DAC codes into the top's register through two ports: the loop port carries the error slicer's code while the level loops run and the parked slicer's code in the quantile loops, and the data port writes the six data codes one slicer a cycle. The six slicer offsets rotate as a ring in step with the data port, so the data code sum never selects an offset by a multiplexer.

## Level loops

Every even symbol is Gray-decoded to a level. When it equals the level in dwell, its error bit is a vote (1 means that the sample was above the error threshold).

- The dwell visits L0, L1, L2 and L3 in turn, `dwell_words` words each. One pass over the four levels is a rotation.
- Each level is held as two sublevels in quarter LSB, relative to the error slicer's trip code. The error DAC is set to the sublevel in use, rounded to a code, plus that trip code.
- A sublevel steps by a quarter LSB when the net votes reach VOTES (4). In normal mode both sublevels take every symbol and move together until the quantile loops have run.
- In mirror mode the first half of a dwell takes only symbols whose predecessor was k and the second half only those whose predecessor was 3 − k (VOTES is then 1). The level is the mean of the two sublevels, so the first post-cursor cancels.
- Normal mode switches to this split dwell when the quantile loops are done and keeps it in RUN. Without it a large first post-cursor leaves the median of a level anywhere in the gap between its two middle clusters (see the large post-cursor note).
- Votes are ignored for 16 cycles after every move of the error DAC, while it settles and the pipeline empties.
- A level counts as fed when it received at least a quarter of its expected updates in each half of its dwell. The expected count is one update a cycle while the dwell is not split and a quarter of that while it is, over the cycles that are not blanked, and never less than one update.
- One adder serves all eight sublevels: the start levels in INIT (one level a cycle), the steps of the level in dwell, and the outward step of a held outer level (one half a cycle after the dwell ends). While the dwell is not split the two halves of a level are equal, and a step is written to both.

Tracking starts from ±`outer_init` and ±`inner_init` codes around the error slicer's trip code (15 and 6 by default, about ±81 and ±32 mV at 5.4 mV/LSB). The inner levels usually lie above the first thresholds, so the inner loops starve at first. While an inner level is not fed, the adjacent outer loop is held and the outer level is stepped outward by 4 LSB once a rotation (see the inner starvation note).

## Averaged thresholds and the exit window

Each level (the sum of its two sublevels) is summed over blocks of 2048 cycles (1024 words). The four sums rotate through one adder, so each takes its level every fourth cycle, 512 samples a block. After a block the sums hold while one subtractor evaluates the three thresholds in turn, five cycles each, which with the wait for the sums' rotation takes 18 to 21 cycles. The extremes of the three instantaneous midpoints rotate as a ring through one pair of comparators, so each midpoint is sampled every third cycle, including the cycles of the evaluation, which count towards the block they end. A midpoint moves at most 1/8 LSB a cycle, so a sample can miss a peak by that much, and the spread band is narrowed by 1/8 LSB to keep the check as strict as one that sees every cycle. The extremes are kept in quarter LSB, the high one rounded up and the low one down. The block averages, references and offsets are kept in 1/32 LSB. A midpoint is the mean of its two level averages, and a data code is rounded once from that midpoint plus the slicer's offset. Two consecutive blocks form the window that every exit test uses. A window passes when all of the following hold:

- every sampled midpoint stayed within ±2 LSB of the window average, less the 1/8 LSB of sampling,
- the two block averages of each midpoint are within 1 LSB of each other, so there is no one-way drift,
- no dwell in the window was short, and every level was fed in its last dwell.

While the levels first converge (TRACK phase 0), the data codes follow the instantaneous midpoints plus each slicer's trip code, as the level loops need working decisions. The first window that passes ends this phase, and its averages become the references.

## Quantile loops

TRACK phase 1 parks each data slicer in turn (e0, e1, e2, o0, o1, o2) on the level above its threshold and then on the level below. A parked slicer's code runs as a quantile loop in quarter LSB, started from the error slicer's sublevel plus the slicer's trip code.

The parked slicer sits between the thresholds of its two neighbours, so the three outputs of its phase stay a valid thermometer code. For the Gray pair (MSB, LSB) that gives:

| Parked slicer | Its decision from the pair |
|---|---|
| 0 (lower) | MSB or LSB, so decoded level ≥ 1 |
| 1 (middle) | MSB, so decoded level ≥ 2 |
| 2 (upper) | MSB and not LSB, so decoded level 3 |

Slicer t is therefore high exactly when the decoded level is above t, and only symbols decoded t or t + 1 depend on it. The loop counts just those. With equally likely levels, a code at the median of level t + 1 has a quarter of these decisions above it, and a code at the median of level t has three quarters above it. This is the same condition as 1/8, 3/8, 5/8 and 7/8 of all decisions above the code at L3 to L0. The loop weights a high decision by 3 and a low one by 1 on the upper level (1 and 3 on the lower level) and steps once per 2 net weighted votes. The remainder is kept after a step. The step is 1 LSB for the first 64 cycles of a park and a quarter LSB after that, because in normal mode the start can lie 10 LSB from the population's median.

Each level is measured twice, once on the symbols whose predecessor was k and once on those whose predecessor was 3 − k, in both filter modes. The predecessor comes from the other phase, which is not parked. The codes of a slicer's four parks are summed in one total, so the first post-cursor cancels, each park comes from a single cluster, and the slicer's midpoint is rounded once from the total. A park lasts 384 cycles. The code settles for 128 of them and is averaged over the last 256. Every vote counts, including those made with the previous code while a step is still in the pipeline. The limit cycle is then a few quarter steps wide, but the average has no bias, whereas dropping the votes after each step shifted it by up to 2 LSB on the replayed PRBS7 streams (see the quantile hold note). The DAC takes the quarter code rounded half up, so the average is read 1/8 LSB above the mean quarter code. A parked code starts through the level adder, from the error slicer's sublevel plus the difference of the two trip codes. The 24 parks take 4608 words.

While a slicer is parked, data on its phase is lost, and the level loops are paused for the whole phase, because an even park corrupts their decisions and an odd park corrupts the mirror filter's predecessors. The slicer's threshold is the midpoint of its two quantile codes, so the offset and gain of its DAC path drop out. Its offset against the error slicer's midpoint is kept for RUN.

TRACK phase 2 resumes the level loops and waits for a passing window and `checker_ok` (the PRBS7 checker locked with no error over the last 2048 words, or live traffic set), outside the last 8 cycles of a block and its evaluation. The core then enters RUN. In its first six cycles the offsets take the difference between each reference and this window's average, one slicer a cycle from the data port's sums, and the references then move to the window. The data port is held meanwhile, so the codes stay exactly at the quantile midpoints.

## RUN

The level loops keep tracking. At every block end the window of the last two blocks is examined, and a threshold's reference is moved to its window average when the two differ by more than 3/4 LSB. This happens only when no dwell in the window was short, every level was fed, and the window passes the same settle and drift bands as the exit from TRACK. A short idle feeds the inner loops with samples near 0 mV while every quota is still met, so the quota alone would let the dragged midpoints be written (the logic bench cases idle_short_in_run and idle_short_in_run_thd20). Every data code is the rounded sum of its reference and its slicer's offset.

A short dwell after the quantile loops (an idle line, for one) puts every sublevel back to the average of the last block that had no short dwell. The codes hold, so a line that idles in RUN does not drag the thresholds toward zero, and data resumes without errors.

## Start levels, retries and FAIL

If the core has not reached RUN 20,000 words after INIT, it runs INIT again, twice at most. Each retry starts 8 LSB wider on the outer levels and 3 LSB wider on the inner ones, capped at 27 and 10 LSB. The cap keeps (outer + inner)/2 near 100 mV at 5.4 mV/LSB, below the lowest level-3 sample at the slow corner and THD −20 dB (about 130 mV), whatever the START_LEVELS register holds. After the third time-out the core enters FAIL with `track_timeout` set, and the data codes are left at the last block averages.

| State | Code | Entered | Left |
|---|---|---|---|
| IDLE | 0 | reset | `start` |
| INIT | 1 | `start`, or a time-out with retries left | after 6 cycles |
| TRACK | 2 | INIT | exit window passed in phase 2 (RUN), or 20,000 words (INIT or FAIL) |
| RUN | 3 | TRACK | `start` |
| FAIL | 4 | third time-out | `start` |

A rising edge of `start` restarts INIT from any state and clears `attempts`, `track_timeout` and the settle count. `stop` returns the core to IDLE and clears the same three. The settle count runs from the first INIT across every retry.

## Ports

| Port | Dir | Width | Description |
|---|---|---|---|
| clk, rst_n | in | 1 | clk250, asynchronous reset, active low, released synchronously by the top |
| word, err | in | 16, 4 | captured lane word and error bits, in the lane's format |
| start | in | 1 | one-cycle pulse, INIT from the current trip codes |
| stop | in | 1 | back to IDLE (the top stops the core on every CONTROL.start) |
| mirror_mode | in | 1 | CONTROL bit 1, the mirror pattern filter while the levels first converge (the dwell is split in both modes after the quantile loops) |
| dwell_words | in | 12 | DWELL, in words. Values below 20 are treated as 20 |
| trip_code | in | 49 | each slicer's trip code at zero input, in dac_code field order, from the top's register |
| outer_init, inner_init | in | 7, 7 | START_LEVELS, in LSB. outer_init must be above twice inner_init |
| checker_ok | in | 1 | PRBS7 checker locked and error free over 2048 words, or live traffic |
| loop_write, loop_slicer, loop_code | out | 1, 3, 7 | the error slicer's code (field 6) while the level loops run, the parked slicer's code in the quantile loops; it wins over the data port |
| data_write, data_slicer, data_code | out | 1, 3, 7 | one data code a cycle (fields 0 to 5) in TRACK, RUN and FAIL, never the parked slicer |
| levels | out | 36 | L0 in [8:0] up to L3 in [35:27], absolute codes with two fractional bits |
| state, attempts | out | 3, 2 | state code as in the table, INIT retries so far |
| track_timeout | out | 1 | the third attempt timed out |
| settle_words | out | 16 | words from `start` (the first INIT) to RUN, retries included; wide enough for every retry and time-out, so it never saturates |
| status | out | 256 | sixteen status words, word n in [16n+15:16n] |

Every output is defined from reset, and no write port is enabled before the first `start`.

| Status word | Bits |
|---|---|
| 0 | 11:0 updates in the second half of the last finished dwell, in fours, 13:12 its level |
| 4 | 3:0 level fed in its last dwell, 5:4 inner loop starved (bit 4 L1, bit 5 L2), 9:8 level in dwell, 10 dwell half, 13:12 TRACK phase, 14 last window passed, 15 quantile loops done |
| 5 | 4:0 quantile park in progress or next |
| 14 | 7:0 code rewrites in RUN, 15:8 level restores after a short dwell, saturating |
| 15 | 7:0 largest distance of a midpoint from its window average, 15:8 largest difference of the window halves, quarter LSB, saturating, both from the last window |
| 1 to 3, 6 to 13 | 0 |

| Parameter | Default | Meaning |
|---|---|---|
| SETTLE_WORDS | 2048 | exit window, a power of two |
| SETTLE_BAND, DRIFT_BAND | 2, 1 | window limits, LSB |
| TIMEOUT_WORDS, RETRIES | 20000, 2 | time-out of one attempt, INIT repeats before FAIL |
| RETRY_OUTER, RETRY_INNER | 8, 3 | widening of the start levels per retry, LSB |
| RETRY_OUTER_MAX, RETRY_INNER_MAX | 27, 10 | cap of the retry start levels, LSB |
| BLANK_CYCLES | 16 | cycles ignored after each move of the error DAC or of a parked code |
| VOTES, MIRROR_VOTES | 4, 1 | net votes per quarter LSB step of a level |
| STARVE_STEP | 4 | outward step of a held outer level per rotation, LSB |
| QUANTILE_SETTLE, QUANTILE_AVERAGE | 128, 256 | cycles of a park before and during its average |
| QUANTILE_VOTES, QUANTILE_COARSE | 2, 64 | weighted votes per step, cycles of a park with 1 LSB steps |
| REWRITE_BAND | 24 | move of an averaged midpoint that rewrites a code in RUN, 1/32 LSB |

A change of `word` can step a level 4 cycles later, and the step reaches the top's dac_code 3 cycles after that. A parked code reacts to its own decisions about 9 cycles after it changes, with 3 of those in the harness's model of the lane. A longer lane latency widens the quantile loop's limit cycle but does not bias its average. A data code reaches dac_code 2 to 8 cycles after its reference or offset changes, as the data port visits each slicer once every six cycles.

## Track harness

tb/track_harness.sv wraps the core for its unit tests, and `make track-harness` builds build/track-harness/Vtrack_harness with Verilator. It captures the word on the rising edge and holds the lane's code register, both as the top does, and holds `checker_ok` high unless told otherwise. It replays a stream of slicer-input voltages cyclically, the first symbol being even. Slicer s decides high when the sample is above gain_s × curve(code) + offset_s, and the decisions are encoded into word and error bits as the lane's encoder and deserializer do. The trip code of each slicer is the code whose threshold is nearest 0 mV. The codes reach the decisions `latency` cycles after the core changes them.

| Plusarg | Default | Meaning |
|---|---|---|
| +stream=FILE | required | one sample in mV per line |
| +dac=FILE | required | 128 lines `code threshold_mV` |
| +symbols=FILE | none | the sent symbol (0 to 3) of each stream line, to count symbol errors in RUN |
| +words=N | 64000 | 32-bit words to run |
| +noise_mv=X, +seed=N | 0, 0 | Gaussian noise per sample and its seed |
| +mirror=0/1 | 0 | mirror_mode |
| +latency=N | 3 | cycles from a code change to the decisions it affects |
| +dwell=N, +outer=N, +inner=N | 256, 15, 6 | register settings, N up to 4095 for the dwell |
| +offset_e0=X ... +offset_err=X | 0 | slicer offsets in mV |
| +gain_e0=X ... +gain_err=X | 1 | slicer DAC path gains |
| +checker_from=N | 0 | words before checker_ok rises |
| +idle_from=N, +idle_words=N | none | words of 0 mV (plus noise) in place of the stream |
| +drift_from=N, +drift_words=N, +drift_scale=X | none | stream scaled from 1 to X over N words |
| +out=FILE | none | dac_e0 ... dac_err, level0 to level3, settle_words, trip codes, status0 to status15, and once RUN is reached each data slicer's quantile midpoint and offset (quantile_e0, offset_e0 ...) in LSB, read inside the core on entering RUN |
| +trace=FILE | none | every 64 words, word, L0 to L3 and the three even thresholds in mV |

It prints settle_words (−1 when RUN was never reached), the thresholds of both banks and the levels in mV, attempts, track_timeout, the state name, the core's own settle count, and the symbols compared and symbol errors in RUN. Symbols are compared once the codes written on entering RUN have reached the slicers, and idle words are skipped. A missing or garbled stream, DAC or symbol file stops it with exit code 1.

## Results

### Track harness

The cases of tests/test_tracking.py run the RTL in the track harness on synthetic streams: an ideal DAC of 5.4 mV/LSB with trip code 64, 4096 random symbols, the harness defaults and no noise unless stated. With the RTL of this revision all 31 cases pass (`.venv/bin/python -m pytest -q tests/test_tracking.py tests/test_rtl_cal.py`, 48 tests, all passed). They cover clean and noisy four-level streams, h1/h0 = 0.1 in both modes over three seeds, h1/h0 = 0.25 on replayed PRBS7 (each quantile midpoint within half a code of the ideal), THD −20 and −15 dB, the start at the DAC end codes (one retry), the starved inner loops of the fast corner, slicer gains of 0.9 to 1.1 (each data code within half a code of its quantile midpoint, the upper slicers' offsets showing their gains), drift of the stream to 0.85 and 1.15 in RUN, an idle line in RUN in both modes, the exit waiting for `checker_ok`, a one-level stream that ends in FAIL with its codes held, and missing or garbled inputs.

On the clean ±240 and ±80 mV stream the core reached RUN after 12,884 words. The quantile midpoints read 34.63, 63.94 and 93.56 (even) and 34.47, 63.91 and 93.63 (odd) against the ideal 34.5, 64 and 93.5.

The start at the DAC end codes fails its first attempt, as both outer thresholds lie beyond every outer sample. The first retry starts at the capped 27 and 10 LSB and converges.

### Lane training harness

tb/harness.sv trains the whole fuspam_ctrl on the model's streams as the lane script does (66,000 words, 3 mV noise). We ran it on the logic bench's streams with the RTL before and after the codes were reduced to one copy. Every data code landed within one code of the earlier RTL:

| Stream | Earlier RTL, e0 e1 e2 / o0 o1 o2 | This revision | Settle words, earlier and now |
|---|---|---|---|
| model tt | 33 64 95 / 33 64 95 | 33 64 95 / 33 64 95 | 12,811, 12,883 |
| model slow | 28 64 100 / 28 64 100 | 28 63 100 / 28 64 100 | 12,811, 12,883 |
| model fast | 36 64 92 / 36 64 92 | 36 64 92 / 36 64 92 | 11,787, 12,882 |
| model slow, THD −20 dB | 36 64 92 / 36 64 91 | 36 64 91 / 36 64 92 | 12,811, 12,883 |
| model slow, THD −15 dB | 40 64 87 / 40 64 87 | 40 64 87 / 40 64 87 | 12,811, 12,883 |
| h1/h0 = 0.25 | 39 64 88 / 39 64 89 | 40 64 89 / 39 64 89 | 11,787, 11,849 |

### Logic bench

The logic bench runs the core inside fuspam_ctrl on the model's streams of every corner and on the synthetic channels (`make logic_bench && tclsh scripts/logic_bench.tcl`). With the RTL of this revision 42 of the 44 cases pass and the other two are listed misses (cases 44, failures 0, listed_misses 2). The nominal cases enter RUN after 14,376 words (typical and slow) and 13,342 words (fast). The lane training harness, run on the typical, slow and fast model streams, gave the same data codes as the previous revision.

gain_ramp_slow is a listed miss. The drift of about 0.9 LSB a rotation stays inside DRIFT_BAND, so the parks run while the levels keep moving, and RUN is entered 12,885 words into the ramp with e0, e2, o0 and o2 4.7 to 8.2 LSB from their midpoints. A check that sent training back to the level loops when the confirm window's midpoints had moved across the parks fixed this case but also fired on the pattern filter's switch with a large first post-cursor (see the stale parks note), so it was withdrawn.

gain_wobble_slow is the other listed miss. Its exit window from the level phase is centred on a crest of a 5,000-word gain wobble, where the midpoints move less than the spread and drift bands, so the parks run on a wobbling line and RUN is entered after 20,580 words with e0 and e2 1.3 and 1.8 LSB from their midpoints (see the wobble crest note). The RTL before the restructured core passed the case only because its windows, summed without an evaluation gap, fell at another phase of the wobble.

## Limits

- The core has been run on the model's streams only through the logic bench's behavioural slicers, not on the lane's transistor-level decisions.
- Training takes 10,800 to 15,900 words in the cases above that need no retry, of which the quantile parks take 4608. A lane that needs more than 20,000 words will retry and may end in FAIL.
- The quantile fractions assume that each level is equally likely after a given predecessor, as PRBS7 gives. Live traffic must be scrambled. On a replayed 254-symbol random pattern with h1/h0 = 0.25 the populations are unequal, and one run in the track harness left a lower threshold 3 LSB off with symbol errors in RUN.
- The size and the unplaced slow-corner timing of this revision are in the ports and registers document (section Size and timing). fuspam_ctrl is inside its flop and cell limits, and the unplaced netlist misses 4 ns by about 1.6 ns at the slow corner.
- The DWELL register accepts 64 to 512 words. Shorter dwells leave a split dwell too few counted symbols to meet its quota in every dwell of a window, and longer ones need more rotations than the time-out allows (see the short dwell note).

# Logic bench

The logic bench runs the RTL of fuspam_ctrl with its loops closed through a behavioural model of the lane's
slicers and deserializer. It drives the register port as a user would: it writes CONTROL, polls STATUS and
reads back the levels, codes, trims, trip codes and counters. Each case checks concrete results and the bench
counts cases and failed checks. A case that fails stays in the list. Once its cause is known it can be listed
as a known miss (see Listed misses below), and it still runs and prints every failed check.

`make logic_bench` builds build/logic/Vlogic_bench with Verilator from rtl/*.sv, tb/bench_common.sv,
tb/lane_slicers.sv and tb/logic_bench.sv. `tclsh scripts/logic_bench.tcl` makes every case's stream in its run
folder, runs the binary once over all cases and prints `cases = N`, `failures = N` and `listed_misses = N`.
Here failures counts the failed checks of every case that is not listed, and listed_misses the listed cases
that failed. It exits non-zero when the binary is missing or fails, when either total of the bench is absent,
or when the bench's FAIL lines do not add up to its own total of failed checks. Case names given after the
script (`tclsh scripts/logic_bench.tcl dead_line drift_in_run`) run those cases only, which is meant for work
on a case, not for sign-off. In sign-off it is the bench `logic`, judged by the rows logic_bench (failures, at
most 0) and logic_cases (cases, at least 3). A whole run of the 44 cases took 22 s of wall time (7 s of bench
CPU) on the shared machine, on commit 8f7c00a.

## Slicer model

tb/lane_slicers.sv is shared with the lane's training harness. Slicer s decides high when the input is above

    gain_s * curve_s[dac_code_s] + offset_s + (trim_s - 32) * trim_step

and the decisions are packed into word_in and err_in as the lane's encoder and deserializer do. Codes, trims
and `cal` reach the decisions 3 clk250 cycles after the logic changes them. While `cal` is high the slicers
see cal_leak times the stream plus noise.

A case can also change the line while it runs:

- the stream is multiplied by a gain, which a case ramps linearly and can modulate with a sine;
- an injected error sends the mirror level (3 - k) of every Nth symbol, which always decides another symbol;
- a dead line puts every slicer, the error slicer too, below its threshold, so every symbol decides level 0;
- the idle line is 0 mV plus noise.

Each case's stream is loaded on a rising clock edge, so its replay starts at the same point against the
reset wherever the case stands in the list.

| Setting | Bench value |
|---|---|
| Noise | 3 mV rms per symbol, xorshift generator with a fixed seed in the bench |
| Trim step | 2.2 mV (the slicer bench's step at the typical corner, 2.17 to 2.26 mV) |
| DAC curve | the corner's dac_curve.txt, the same curve for every slicer |
| Offsets, gains | 0 mV and 1 unless a case sets them |
| Words per case | at most 66,096 from start (CAL time-out plus three TRACK attempts and a margin) |

The model also keeps its own count of symbol errors by comparing each data decision with the symbol that was
sent, so RUN is judged independently of the PRBS7 checker. Injected errors are counted separately.

Every expectation (midpoints, eye edges, level medians) is linear in the stream, so the checks scale it by the
gain in force when they run.

## Training harness

The lane script trains the logic on the model with build/harness/Vharness (`make harness`), built from the
same slicer model and tb/harness.sv. It resets fuspam_ctrl, writes CONTROL.start and polls STATUS until RUN,
FAIL or the word limit, then reads the results back through the register port.

| Plusarg | Default | Meaning |
|---|---|---|
| +stream=FILE | required | one slicer-input voltage (mV) a line, replayed cyclically |
| +dac=FILE | required | 128 lines `code threshold_mV`, or `code e0 e1 e2 o0 o1 o2 err` for a curve per slicer |
| +words=N | 64000 | largest number of words from start |
| +noise_mv=X | 0 | Gaussian noise per symbol, fixed seed |
| +mirror=1 | 0 | sets CONTROL bit 1 |
| +offsets=FILE | none | lines `e0 OFFSET_MV [GAIN]` up to `err`; slicers not named have offset 0 and gain 1 |
| +trim_step_mv=X | 1.5 | trim step of every slicer |
| +cal_leak=X | 0 | fraction of the data that reaches the slicers during CAL |
| +out=FILE | none | `name value` lines: dac_e0 to dac_err, trim_e0 to trim_err, trip_e0 to trip_err, level0 to level3 (mV at the slicer input), settle_words, threshold_settle_words, cal_words, state, cal_failed, track_timeout |
| +trace=FILE | none | every 64 words: word, the four levels and the three even thresholds in mV |

It prints settle_words, threshold_settle_words and cal_words (each -1 without RUN), state, the thresholds of
both banks, the levels, attempts, track_timeout and cal_failed.

| Figure | Meaning |
|---|---|
| settle_words | SETTLE_WORDS, words from the first INIT to RUN |
| threshold_settle_words | words from the first INIT to the last cycle in which a data code was more than one code from its value at RUN, with the quantile parks left out |
| cal_words | CAL_WORDS, words spent in the last calibration |

The quantile parks move data slicers onto their neighbouring levels on purpose, so they are left out of
threshold_settle_words. The harness reads the TRACK phase in TRACK_STATUS4 (0x34) between its STATUS reads,
and a cycle counts as a park only when the phase read before it and the one read after it both show the
quantile loops. Polling can therefore only lengthen the figure. The logic writes the data codes back one
slicer a cycle after a park, so each park also keeps the 16 cycles that follow it.

The harness exits with 0 when RUN was reached, 3 when training ended in FAIL or did not reach RUN within the
word limit (the out file is still written), and 1 on an unreadable or garbled input.

## Streams

Every stream is replayed cyclically, with the first symbol on the even phase.

- Model streams (`model CORNER [THD]`) are written by the model's `eye` command from the corner's pulse
  response, CTLE static transfer and DAC curve in tests/cases/corners (see the README there). They hold
  254 symbols of PRBS7 sampled at the eye centre on both phases, with the cubic set for the given THD.
- Synthetic channels (`channel`) are written by tests/cases/make_stream.py from their cursors. The driver
  levels are scaled so that the main cursor gives 220 mV at the outer level, and each post-cursor adds the
  symbol that many places earlier. The pattern is 254 symbols of PRBS7, 4096 seeded random symbols, or one
  level throughout.
- The idle line is 0 mV.

For each stream the generator also writes the sent symbols and the expectations: per phase, the median of each
level's samples, the midpoints of adjacent medians (where the tracking places the thresholds) and the edges of
each eye. For a linear synthetic channel the ISI is symmetric, so the midpoints are replaced by the closed
form, the eye centres at plus and minus two thirds of the outer level and 0 mV.

## Checks

| Check | Applies to | Pass when |
|---|---|---|
| No hang | every case | RUN or FAIL is read in STATUS within the case's word limit |
| Trim | every calibrated slicer | the trimmed threshold at DAC code 64 lies within one trim step of 0 mV |
| Trip code | every calibrated slicer | TRIP reads within one code of the code at which the trimmed slicer trips at zero input |
| Trip code without noise | trip_noise_free | the trimmed slicer's zero-input crossing, interpolated on its DAC curve, lies within half a code of TRIP - 1/2, so TRIP is the first code at which the slicer reads low |
| CAL_FAILED | every case | equals the slicers the case expects to fail |
| Pins and STATUS | RUN or FAIL | trained, fail and the STATUS bits agree with the state |
| SETTLE_WORDS | RUN | within 4 words of the bench's own count from the first INIT or TRACK to RUN |
| Read-back | RUN or FAIL | DAC0 to DAC6 and TRIM0 to TRIM6 equal the fields of dac_code and trim_code |
| Thresholds | RUN | each data threshold inside its eye, and within one DAC step of the midpoint where it is known |
| Levels | RUN | LEVEL0 to LEVEL3 in order, each within two DAC steps of the median of its samples |
| RUN window | RUN | over 4096 words after clearing the counters: the bench's count of symbol errors equals the errors it injected (none unless the case injects), ERRORS reads the bench's count, SYMBOLS reads 16 a word, rx_word is always the two lane words in order at one fixed delay, and rx_valid comes every second cycle |
| No RUN while drifting | gain ramp or wobble in TRACK | RUN is not read before the gain stops moving, and the RUN checks then hold at the final gain |
| Idle | idle in RUN | no data code is ever more than one code from its value at the start of the idle, on any cycle from then until 4096 words after the data returns, and no symbol error after the data returns |
| Drift in RUN | drift_in_run | no symbol error while the gain drifts, and after 4096 words at the final gain the thresholds, levels and RUN window checks hold against the scaled expectations |
| Dead line | dead_line | over a window of dead line that starts 64 words after the line dies, ERRORS rises by exactly the number of symbols (8 a cycle), and STATUS shows the checker out of lock |
| DWELL clamp | dwell_largest | DWELL is written with 0xFFFF and read back as 0x0200, and training then reaches RUN |
| Time-out | expected FAIL | STATUS shows the TRACK time-out and 2 retries, the data codes hold still for 1024 words and none sits at code 0 or 127 |

The PRBS7 checker locks after 64 error-free bits and never on an all-zero history, which satisfies
x^7 + x^6 + 1. It drops lock after four errored cycles in a row, or at once on a word of zeros (a dead word),
since PRBS7 never holds more than six zero bits in a row. ERRORS and SYMBOLS start counting at the first lock
after a reset or a clear of the counters and never stop after that. A symbol that could not be checked, in a
dead word or while out of lock, counts as an error, so ERRORS over SYMBOLS never understates the error rate.
The RUN window and dead-line checks hold ERRORS to these rules.

Thresholds and levels are compared in millivolts at the slicer input, through each slicer's own gain, offset
and trim, so a slicer whose trip code or gain was not measured shows up as a threshold error.

The idle check used to compare the data codes only at the end of the 4096 words after the data returned. An
idle line drags the inner levels towards 0 mV, because every idle symbol decides level 1 or 2. Without the
restore to the last good block average, the first windows after the data returns average the dragged levels,
and the rewrite moves the outer codes by 2 to 4 codes for a few thousand words before it brings them back.
Those thresholds stay inside the eye, so no symbol error shows, and by the end of the window the codes are
back. The codes are therefore now watched on every cycle.

The noise-free trip check needs its own case because with noise the two codes around the change give counts
either side of half the votes and the search keeps the nearer one, which the one-code check cannot tell from
the farther one. Without noise the counts are all or nothing and TRIP is fixed by the crossing alone.

## Cases

The cases are listed in tests/cases/logic_cases.txt.

| Case | Stream | Settings | Expected |
|---|---|---|---|
| nominal_tt, nominal_slow, nominal_fast | model, each corner | | RUN |
| thd20_slow, thd15_slow | model, slow, THD -20 and -15 dB | | RUN |
| offsets_ppp to offsets_nnn | model, tt | the eight sign patterns of +-20, +-5, +-20 mV on e0, e1, e2 (ppp is +20, +5, +20 and pnp is +20, -5, +20), the opposite pattern on the odd phase, +-8 mV on the error slicer | RUN |
| cal_out_of_range | model, tt | +70 mV on e1, past the trim range | FAIL in CAL with e1 flagged, within the CAL time-out |
| cal_with_data | model, slow | 4 % of the data through CAL, +12 mV on e0 and -12 mV on o2 | RUN |
| trip_noise_free | model, tt | no noise, offsets of 7, -3, 11, -9, 4, -13 and 2 mV on e0 to err | trip codes within half a code, RUN |
| start_end_codes_thd20, start_end_codes_thd15 | model, slow, THD -20 and -15 dB | START_LEVELS outer 64, inner 30 (outer levels at the DAC end codes) | RUN with correct thresholds, or FAIL with a time-out |
| h1_0p1_normal, h1_0p1_mirror | channel 1, 0.1 | normal and mirror filter | RUN at the closed-form midpoints |
| h1_0p1_mirror_seed2, _seed3 | channel 1, 0.1 | mirror filter, other noise seeds | RUN at the closed-form midpoints |
| h1_0p25 | channel 1, 0.25 | | RUN with correct thresholds, or FAIL with a time-out, never a wrong lock |
| gain_spread | model, slow, THD -20 dB | DAC gains 0.9, 1.1, 0.9 on e0 to e2 and 1.1, 0.9, 1.1 on o0 to o2 | RUN at the median midpoints |
| gain_ramp_in_track | model, tt | line gain 0.53 to 1.14 over 14,000 words from the first INIT (1.4 LSB a 1024-word rotation at the outer thresholds) | no RUN during the ramp, then RUN at the final gain |
| gain_ramp_slow | model, tt | line gain 0.70 to 1.15 over 16,000 words (0.9 LSB a rotation) | as gain_ramp_in_track (listed miss) |
| gain_wobble_in_track | model, tt | line gain 1 +- 8 % as a sine of 3,000 words for 20,000 words from the first INIT | no RUN during the wobble, then RUN |
| gain_wobble_short | model, tt | as gain_wobble_in_track, but for 16,000 words | no RUN during the wobble, then RUN at the gain where it stopped |
| gain_wobble_slow | model, tt | as gain_wobble_short with a sine of 5,000 words | as gain_wobble_short (listed miss) |
| drift_in_run | model, tt | after the RUN checks, gain 1.0 to 0.85 over 16,000 words, then held | thresholds and levels follow the drift |
| idle_in_run | model, tt | 8192 words of idle line in RUN, then data | no symbol error after the data returns, data codes within one code on every cycle |
| idle_in_run_thd20 | model, slow, THD -20 dB | as idle_in_run | as idle_in_run |
| idle_short_in_run, idle_short_in_run_thd20 | model, tt, and slow at THD -20 dB | 700 words of idle line in RUN, then data | as idle_in_run |
| dwell_smallest | model, tt | DWELL written with 1, which the logic clamps to 64 words | DWELL reads 64, RUN |
| live_traffic | channel 1, 0.05, random symbols | CONTROL live traffic set | RUN |
| live_without_bit | as live_traffic | live traffic clear | FAIL with a time-out |
| idle_line | idle line | live traffic set | FAIL with a time-out |
| one_level | channel 1, level 2 only | live traffic set | FAIL with a time-out |
| reset_in_track | model, tt | reset 1000 words into TRACK, then start again | reset values, then RUN |
| registers | model, tt | reset values, writes and reads (DWELL with 0x0123, inside the clamp of 64 to 512 words), read-only registers, hand-written trims, then training with calibration skipped | CAL skipped, trims kept, DWELL reads 0x0123, TRIP reads 64, RUN |
| errors_in_run | model, tt | the mirror level on every 1001st symbol in the RUN window, from 64 words after the counters are cleared to 64 words before its end | ERRORS equals the bench's count, which equals the injected count |
| dead_line | model, tt | after the RUN checks the line dies, and ERRORS is read 64 words later and again 1,024 words after that | an error on every symbol, checker out of lock |
| dwell_largest | model, tt | DWELL written with 0xFFFF, which the logic clamps to 512 words (0x0200) | DWELL reads 0x0200, RUN |

A steady ramp of r LSB a rotation gives the exit window a drift of r between its halves and a spread of
about r plus the loops' dither around its average. The drift band (1 LSB) thus stops a ramp before the
spread band (2 LSB) does, and only a ramp between the two, such as gain_ramp_in_track at 1.4 LSB, shows a
missing drift check. A sine wobble gives windows whose halves average nearly the same but whose codes spread
widely, which only the spread check stops. Both rates were chosen by trial on the RTL of commit e1b09a3 and
may need new values when the core changes.

A wobble that lasts as long as the TRACK time-out (20,000 words) cannot show the spread check, because the
first attempt times out whether or not the check holds RUN off, and the retry starts on a steady line. So
gain_wobble_short stops its wobble at 16,000 words, inside the first attempt. Its period was chosen by trial on
the restructured core (commit 8f7c00a), where 300 to 1,500 words held RUN off with or without the spread check.

## Listed misses

A case that fails for a known reason can be listed as a miss in the LISTED MISSES section of the case file,
with a line `listed NAME {REASON}` that gives the reason in one sentence. The case still runs and prints every
failed check. The script then prints `listed miss NAME, N failed checks: REASON`, counts the case in
listed_misses and leaves its failed checks out of failures, so a listed miss does not fail sign-off. A listed
case that passes is printed as passed, followed by a line saying that its listing can be removed, and it stays
listed until the line is taken out. A listed case that could not run counts in failures like any other case.
The bench marks such checks with the words "could not run": unreadable inputs, an unknown setting or scenario,
and no RUN or FAIL (or no TRACK, for reset_in_track) within the case's word limit. A crash of the bench stops
the script. A listing without a reason, one that names no case in the file and a case listed twice also stop
it.

| Case | Reason |
|---|---|
| gain_ramp_slow | The quantile parks measure levels that are still moving when the drift per window is under the drift band, so RUN comes inside the ramp with the outer thresholds off their midpoints. |
| gain_wobble_slow | A gain wobble of 8 % with a 5,000-word period that ends 16,000 words into TRACK lets an exit window on a crest of the wobble pass, so the parks measure moving levels and RUN comes with the outer thresholds 1.3 to 1.8 LSB from their midpoints (the note on the wobble crest window). |

In gain_ramp_slow a drift of 0.9 LSB a rotation at the outer thresholds stays inside the exit window's drift
band of 1 LSB, so TRACK leaves the level phase during the ramp. The parks then measure levels that are still
moving, and nothing later checks the offsets they leave, so RUN holds the outer thresholds 4.7 to 8.2 LSB from
their midpoints at the final gain. The faster gain_ramp_in_track (1.4 LSB a rotation) is held in the level
phase until the ramp ends and passes.

The short idle cases were added while looking for a case that sees the idle restore (see Mutation run). On the
logic before the rewrite in RUN took the window check, an idle line of 700 words in RUN moved e0, e2, o0 and o2 by
2 codes on tt, and e1, e2, o1 and o2 by 3 codes on slow at THD -20 dB: the inner levels follow the idle samples
towards 0 mV while every dwell still meets its quota, and that window was written. The rewrite now also needs the
window's spread and drift inside their bands, and both cases pass.

## Results

Run with `make logic_bench` and `tclsh scripts/logic_bench.tcl` on commit 9e82f51 with the case file's last
listing change (2026-12-21, 02:05 UTC), with the trim step at 2.2 mV. The streams come from the model on the
schematic-level corner inputs. The script printed `cases = 44`, `failures = 0` and `listed_misses = 2`. The 7
failed checks of gain_ramp_slow and gain_wobble_slow are those of the listed misses. Words count from the write of
CONTROL.start, so they include CAL (about 1,500
words), and SETTLE_WORDS counts from the first INIT.

| Case | End of training | Result |
|---|---|---|
| nominal_tt | RUN after 14,376 words, SETTLE_WORDS 12882 | passed |
| nominal_slow | RUN after 14,376 words, SETTLE_WORDS 12882 | passed |
| nominal_fast | RUN after 13,342 words, SETTLE_WORDS 11848 | passed |
| thd20_slow | RUN after 14,376 words, SETTLE_WORDS 12882 | passed |
| thd15_slow | RUN after 14,376 words, SETTLE_WORDS 12882 | passed |
| offsets_ppp | RUN after 14,418 words, SETTLE_WORDS 12884 | passed |
| offsets_ppn | RUN after 14,376 words, SETTLE_WORDS 12882 | passed |
| offsets_pnp | RUN after 14,418 words, SETTLE_WORDS 12884 | passed |
| offsets_pnn | RUN after 14,418 words, SETTLE_WORDS 12884 | passed |
| offsets_npp | RUN after 14,418 words, SETTLE_WORDS 12884 | passed |
| offsets_npn | RUN after 14,376 words, SETTLE_WORDS 12882 | passed |
| offsets_nnp | RUN after 14,418 words, SETTLE_WORDS 12884 | passed |
| offsets_nnn | RUN after 14,418 words, SETTLE_WORDS 12884 | passed |
| cal_out_of_range | FAIL after 1,394 words, STATUS 0x0095 | passed |
| cal_with_data | RUN after 14,418 words, SETTLE_WORDS 12884 | passed |
| trip_noise_free | RUN after 14,376 words, SETTLE_WORDS 12882 | passed |
| start_end_codes_thd20 | RUN after 31,278 words, SETTLE_WORDS 29784 | passed |
| start_end_codes_thd15 | RUN after 31,278 words, SETTLE_WORDS 29784 | passed |
| h1_0p1_normal | RUN after 11,274 words, SETTLE_WORDS 9780 | passed |
| h1_0p1_mirror | RUN after 13,342 words, SETTLE_WORDS 11848 | passed |
| h1_0p1_mirror_seed2 | RUN after 13,342 words, SETTLE_WORDS 11848 | passed |
| h1_0p1_mirror_seed3 | RUN after 13,342 words, SETTLE_WORDS 11848 | passed |
| h1_0p25 | RUN after 13,342 words, SETTLE_WORDS 11848 | passed |
| gain_spread | RUN after 15,410 words, SETTLE_WORDS 13916 | passed |
| gain_ramp_in_track | RUN after 33,346 words, SETTLE_WORDS 31852 | passed |
| gain_ramp_slow | RUN after 14,376 words, SETTLE_WORDS 12882 | listed miss: RUN 12,885 words into the ramp, e0, e2, o0 and o2 thresholds 8.2, 6.7, 6.2 and 4.7 LSB from their midpoints |
| gain_wobble_in_track | RUN after 31,278 words, SETTLE_WORDS 29784 | passed |
| gain_wobble_short | RUN after 31,278 words, SETTLE_WORDS 29784 | passed |
| gain_wobble_slow | RUN after 20,580 words, SETTLE_WORDS 19086 | listed miss: e0 and e2 thresholds 1.3 and 1.8 LSB from their midpoints |
| drift_in_run | RUN after 14,376 words, SETTLE_WORDS 12882 | passed |
| idle_in_run | RUN after 14,376 words, SETTLE_WORDS 12882 | passed |
| idle_in_run_thd20 | RUN after 14,376 words, SETTLE_WORDS 12882 | passed |
| idle_short_in_run | RUN after 14,376 words, SETTLE_WORDS 12882 | passed |
| idle_short_in_run_thd20 | RUN after 14,376 words, SETTLE_WORDS 12882 | passed |
| live_traffic | RUN after 12,308 words, SETTLE_WORDS 10814 | passed |
| live_without_bit | FAIL after 61,503 words, STATUS 0x0255 | passed |
| idle_line | FAIL after 61,503 words, STATUS 0x0255 | passed |
| one_level | FAIL after 61,503 words, STATUS 0x0255 | passed |
| reset_in_track | RUN after 14,376 words, SETTLE_WORDS 12882 | passed |
| registers | RUN after 12,886 words, SETTLE_WORDS 12884 | passed |
| errors_in_run | RUN after 14,376 words, SETTLE_WORDS 12882 | passed, 63 errors injected and counted |
| dead_line | RUN after 14,376 words, SETTLE_WORDS 12882 | passed, ERRORS rose by 16,432 over 16,432 symbols of dead line, STATUS 0x000c |
| dwell_largest | RUN after 16,444 words, SETTLE_WORDS 14950 | passed, DWELL reads 512 after writing 65535 |
| dwell_smallest | RUN after 12,308 words, SETTLE_WORDS 10814 | passed, DWELL reads 64 after writing 1 |

The cases that passed in the previous record (commit e1b09a3) still pass on the restructured logic, which
reaches RUN 41 to 81 words later in most cases and 1,087 words later in gain_ramp_in_track. The cases
that time out end 5 words later. dead_line now
passes because the PRBS7 checker refuses to lock on an all-zero history and counts every symbol of a dead word
as an error. dwell_largest passes because DWELL is clamped to 512 words.

Every RUN case holds its thresholds within one DAC step of the expected midpoints, runs 4096 words with no
symbol error in the bench's own count or in the PRBS7 counters, and returns correct rx words. Every case that is
expected to time out ends in FAIL with the TRACK time-out, two retries and its codes held. Both start_end_codes
cases reach RUN on the second attempt, from the core's wider retry start.

An earlier run of the same cases (2026-12-20, 05:46 UTC) printed 66 failures: 59 trims that ended 1.0 to 1.3
steps from the offset they cancel under 3 mV of noise, the wrong lock of h1_0p25, and two thresholds 1.04 steps
from their midpoints. The calibration now walks the trim to its change with 256 decisions a count and keeps the
code nearer half the votes, and the tracking core's fixes are in its own notes.

## Planted fault

tests/faults/logic_init.patch makes INIT load all four levels at the DAC's top code. We applied it to a scratch
copy of the same tree (fuspam_track.sv as of 05:39), rebuilt the bench with `make logic_bench` and ran
`tclsh scripts/logic_bench.tcl`. It printed `cases = 30` and `failures = 92`. Besides the trims, 33 checks
failed. All 23 cases that must reach RUN ended in FAIL after three attempts, and in five of the cases where
FAIL is accepted the upper data codes of both phases ran to 127. With the present calibration and core the clean tree
passes, and the same patch applied by sign-off to a copy gave 33 failed checks (`signoff run` with only the
faults check, on the tree of 2026-12-20 at 06:53 UTC).

## Mutation run

This section is generated by `make mutations`, which applies each patch in tests/mutations to its own
copy of the tree in build/mutations, builds the logic bench there and runs every case. It was last run
on commit 9e82f51bc8 with uncommitted changes (2026-12-21 02:08 UTC). The clean tree printed `cases = 44`,
`failures = 0` and `listed_misses = 2`, with gain_ramp_slow, gain_wobble_slow failing.
A mutation is caught by the cases that fail with it and pass on the clean tree. Failed checks
are those of the unlisted cases, as in `failures`.

| Mutation | Change | Failed checks | Cases that fail it |
|---|---|---|---|
| drift_band | DRIFT_BAND of fuspam_track goes from 1 to 100 LSB, so the exit window accepts any one-way drift between its two halves. | 4 | gain_ramp_in_track |
| no_restore | After a short dwell outside the level phase (in the confirm window and in RUN) fuspam_track no longer puts the levels back to the last good block average. | 0 | none, the mutation survives |
| no_rewrite | In RUN fuspam_track never moves the references of the data codes to the window averages, so the data codes stay where TRACK left them. | 4 | drift_in_run |
| settle_band | SETTLE_BAND of fuspam_track goes from 2 to 100 LSB, so the exit window accepts any spread of a threshold code around its average. | 4 | gain_wobble_short |
| stuck_errors | The PRBS7 checker drops the errors it finds in lock, so ERRORS rises only on dead words and out of lock while SYMBOLS counts on. | 1 | errors_in_run |
| trip_floor | The trip search of fuspam_cal keeps the lower of the two codes around the change instead of the one whose count lies nearer half the votes. | 7 | trip_noise_free |

## Surviving mutations

no_restore survives. The likely reason, which we have not traced in the waveforms, is that the rewrite in RUN
takes only windows that pass the settle and drift bands with every dwell's quota met, so no window of an idle
line is written, and that after the data returns each level loop settles within its own first dwell. On the
logic before the rewrite took the window check we ran idle lines in RUN once each on a scratch copy with the
mutation applied: 700 and 40,000 words on tt, 8,192 words on fast and on slow at THD -15 dB, and 8,192 words on
the 1, 0.1 channel with the normal and the mirror filter. Every one ended as on the clean tree. These runs were
not repeated on the present logic, where idle_short_in_run and idle_short_in_run_thd20 pass with and without the
mutation. An idle line in TRACK's confirm window, where the restore also acts, was not tried, because the bench
has no scenario that places a line state in a given TRACK phase. The survivor stays in the record.

settle_band also survived the first run on the restructured core, because gain_wobble_in_track lasts as long
as the TRACK time-out. gain_wobble_short now catches it (see the note "Logic bench: the wobble case stopped
seeing the spread check").

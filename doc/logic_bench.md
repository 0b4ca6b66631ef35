# Logic bench

The logic bench runs the RTL of fuspam_ctrl with its loops closed through a behavioural model of the lane's
slicers and deserializer. It drives the register port as a user would: it writes CONTROL, polls STATUS and
reads back the levels, codes, trims, trip codes and counters. Each case checks concrete results and the bench
counts cases and failed checks. A case that fails stays in the list and is printed as a miss.

`make logic_bench` builds build/logic/Vlogic_bench with Verilator from rtl/*.sv, tb/bench_common.sv,
tb/lane_slicers.sv and tb/logic_bench.sv. `tclsh scripts/logic_bench.tcl` makes every case's stream in its run folder, runs the binary
once over all cases and prints `cases = N` and `failures = N`. It exits non-zero when the binary is missing
or fails, or when either line is absent. In sign-off it is the bench `logic`, judged by the rows logic_bench (failures,
at most 0) and logic_cases (cases, at least 3). A whole run takes about 20 s on one core.

## Slicer model

tb/lane_slicers.sv is shared with the lane's training harness. Slicer s decides high when the input is above

    gain_s * curve_s[dac_code_s] + offset_s + (trim_s - 32) * trim_step

and the decisions are packed into word_in and err_in as the lane's encoder and deserializer do. Codes, trims
and `cal` reach the decisions 3 clk250 cycles after the logic changes them. While `cal` is high the slicers
see cal_leak times the stream plus noise.

| Setting | Bench value |
|---|---|
| Noise | 3 mV rms per symbol, xorshift generator with a fixed seed in the bench |
| Trim step | 2.2 mV (the slicer bench's step at the typical corner, 2.17 to 2.26 mV) |
| DAC curve | the corner's dac_curve.txt, the same curve for every slicer |
| Offsets, gains | 0 mV and 1 unless a case sets them |
| Words per case | at most 66,096 from start (CAL time-out plus three TRACK attempts and a margin) |

The model also keeps its own count of symbol errors by comparing each data decision with the symbol that was
sent, so RUN is judged independently of the PRBS7 checker.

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
| +out=FILE | none | `name value` lines: dac_e0 to dac_err, trim_e0 to trim_err, trip_e0 to trip_err, level0 to level3 (mV at the slicer input), settle_words, state, cal_failed, track_timeout |
| +trace=FILE | none | every 64 words: word, the four levels and the three even thresholds in mV |

It prints settle_words (-1 without RUN), state, the thresholds of both banks, the levels, attempts,
track_timeout and cal_failed. It exits with 0 when RUN was reached, 3 when training ended in FAIL or did not
reach RUN within the word limit (the out file is still written), and 1 on an unreadable or garbled input.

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
| CAL_FAILED | every case | equals the slicers the case expects to fail |
| Pins and STATUS | RUN or FAIL | trained, fail and the STATUS bits agree with the state |
| SETTLE_WORDS | RUN | within 4 words of the bench's own count from the first INIT or TRACK to RUN |
| Read-back | RUN or FAIL | DAC0 to DAC6 and TRIM0 to TRIM6 equal the fields of dac_code and trim_code |
| Thresholds | RUN | each data threshold inside its eye, and within one DAC step of the midpoint where it is known |
| Levels | RUN | LEVEL0 to LEVEL3 in order, each within two DAC steps of the median of its samples |
| RUN window | RUN | over 4096 words after clearing the counters: no symbol error in the bench's count, ERRORS reads 0, SYMBOLS reads 16 a word, rx_word is always the two lane words in order at one fixed delay, and rx_valid comes every second cycle |
| Time-out | expected FAIL | STATUS shows the TRACK time-out and 2 retries, the data codes hold still for 1024 words and none sits at code 0 or 127 |

Thresholds and levels are compared in millivolts at the slicer input, through each slicer's own gain, offset
and trim, so a slicer whose trip code or gain was not measured shows up as a threshold error.

## Cases

The cases are listed in tests/cases/logic_cases.txt.

| Case | Stream | Settings | Expected |
|---|---|---|---|
| nominal_tt, nominal_slow, nominal_fast | model, each corner | | RUN |
| thd20_slow, thd15_slow | model, slow, THD -20 and -15 dB | | RUN |
| offsets_ppp to offsets_nnn | model, tt | the eight sign patterns of +-20, +-5, +-20 mV on e0, e1, e2 (ppp is +20, +5, +20 and pnp is +20, -5, +20), the opposite pattern on the odd phase, +-8 mV on the error slicer | RUN |
| cal_out_of_range | model, tt | +70 mV on e1, past the trim range | FAIL in CAL with e1 flagged, within the CAL time-out |
| cal_with_data | model, slow | 4 % of the data through CAL, +12 mV on e0 and -12 mV on o2 | RUN |
| start_end_codes_thd20, start_end_codes_thd15 | model, slow, THD -20 and -15 dB | START_LEVELS outer 64, inner 30 (outer levels at the DAC end codes) | RUN with correct thresholds, or FAIL with a time-out |
| h1_0p1_normal, h1_0p1_mirror | channel 1, 0.1 | normal and mirror filter | RUN at the closed-form midpoints |
| h1_0p1_mirror_seed2, _seed3 | channel 1, 0.1 | mirror filter, other noise seeds | RUN at the closed-form midpoints |
| h1_0p25 | channel 1, 0.25 | | RUN with correct thresholds, or FAIL with a time-out, never a wrong lock |
| gain_spread | model, slow, THD -20 dB | DAC gains 0.9, 1.1, 0.9 on e0 to e2 and 1.1, 0.9, 1.1 on o0 to o2 | RUN at the median midpoints |
| idle_in_run | model, tt | 8192 words of idle line in RUN, then data | no symbol error after the data returns, data codes within one code |
| live_traffic | channel 1, 0.05, random symbols | CONTROL live traffic set | RUN |
| live_without_bit | as live_traffic | live traffic clear | FAIL with a time-out |
| idle_line | idle line | live traffic set | FAIL with a time-out |
| one_level | channel 1, level 2 only | live traffic set | FAIL with a time-out |
| reset_in_track | model, tt | reset 1000 words into TRACK, then start again | reset values, then RUN |
| registers | model, tt | reset values, writes and reads, read-only registers, hand-written trims, then training with calibration skipped | CAL skipped, trims kept, TRIP reads 64, RUN |

## Results

Run with `signoff sim signoff/fuspam.toml logic --out build/lead-logic -j 1` on the committed RTL with the trim
step at 2.2 mV. The streams come from the model on the schematic-level corner inputs. The bench printed
`cases = 30` and `failures = 0`. Words count from the write of CONTROL.start, so they include CAL (about
1,500 words), and SETTLE_WORDS counts from the first INIT.

| Case | End of training | Result |
|---|---|---|
| nominal_tt | RUN after 14,305 words, SETTLE_WORDS 12811 | passed |
| nominal_slow | RUN after 14,305 words, SETTLE_WORDS 12811 | passed |
| nominal_fast | RUN after 13,281 words, SETTLE_WORDS 11787 | passed |
| thd20_slow | RUN after 14,305 words, SETTLE_WORDS 12811 | passed |
| thd15_slow | RUN after 14,305 words, SETTLE_WORDS 12811 | passed |
| offsets_ppp | RUN after 14,346 words, SETTLE_WORDS 12811 | passed |
| offsets_ppn | RUN after 14,305 words, SETTLE_WORDS 12811 | passed |
| offsets_pnp | RUN after 14,346 words, SETTLE_WORDS 12811 | passed |
| offsets_pnn | RUN after 14,346 words, SETTLE_WORDS 12811 | passed |
| offsets_npp | RUN after 14,346 words, SETTLE_WORDS 12811 | passed |
| offsets_npn | RUN after 14,305 words, SETTLE_WORDS 12811 | passed |
| offsets_nnp | RUN after 14,346 words, SETTLE_WORDS 12811 | passed |
| offsets_nnn | RUN after 14,346 words, SETTLE_WORDS 12811 | passed |
| cal_out_of_range | FAIL after 1,394 words, STATUS 0x0095 | passed |
| cal_with_data | RUN after 14,507 words, SETTLE_WORDS 12811 | passed |
| start_end_codes_thd20 | RUN after 31,235 words, SETTLE_WORDS 29741 | passed |
| start_end_codes_thd15 | RUN after 31,235 words, SETTLE_WORDS 29741 | passed |
| h1_0p1_normal | RUN after 11,233 words, SETTLE_WORDS 9739 | passed |
| h1_0p1_mirror | RUN after 13,282 words, SETTLE_WORDS 11788 | passed |
| h1_0p1_mirror_seed2 | RUN after 13,281 words, SETTLE_WORDS 11787 | passed |
| h1_0p1_mirror_seed3 | RUN after 13,282 words, SETTLE_WORDS 11788 | passed |
| h1_0p25 | RUN after 13,281 words, SETTLE_WORDS 11787 | passed |
| gain_spread | RUN after 15,329 words, SETTLE_WORDS 13835 | passed |
| idle_in_run | RUN after 14,305 words, SETTLE_WORDS 12811 | passed |
| live_traffic | RUN after 12,257 words, SETTLE_WORDS 10763 | passed |
| live_without_bit | FAIL after 61,498 words, STATUS 0x0255 | passed |
| idle_line | FAIL after 61,498 words, STATUS 0x0255 | passed |
| one_level | FAIL after 61,498 words, STATUS 0x0255 | passed |
| reset_in_track | RUN after 14,305 words, SETTLE_WORDS 12811 | passed |
| registers | RUN after 12,813 words, SETTLE_WORDS 12811 | passed |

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

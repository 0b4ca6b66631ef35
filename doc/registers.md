# fuspam_ctrl ports and registers

fuspam_ctrl is the lane's logic. It runs on one clock, clk250, with rst_n asserted asynchronously and released
synchronously through a two-flop synchroniser inside. It takes the lane's word and error bits, calibrates the slicer
offsets, trains and tracks the thresholds, checks PRBS7 and hands 32-bit words to the port.

word_in and err_in are captured once on the rising edge of clk250 (the lane launches them on the falling edge), and
every sub-block works on the captured copy. dac_code, trim_code, cal, trained and fail come straight from registers.

Each lane code is held once, in the top's register that drives the pin: the seven DAC codes, the seven trims and
the seven trip codes. Calibration and the tracking core hold no copy. They write these registers through narrow
ports (a write enable, a slicer field and a value), and the register block reads them. During calibration the top
parks the other data slicers of the phase around the slicer that calibration writes.

| File | Block |
|---|---|
| rtl/fuspam_ctrl.sv | top: reset synchroniser, capture, sequencer, the lane's code registers |
| rtl/fuspam_cal.sv | offset calibration and trip-code search |
| rtl/fuspam_track.sv | threshold tracking core (INIT, TRACK, RUN) |
| rtl/fuspam_prbs7_check.sv | PRBS7 checker and its counters |
| rtl/fuspam_regs.sv | register block |
| rtl/fuspam_gearbox.sv | 2:1 gearbox |

## Ports

| Port | Dir | Width | Function |
|---|---|---|---|
| clk | in | 1 | clk250 from the lane |
| rst_n | in | 1 | asynchronous assert, synchronous release |
| word_in | in | 16 | eight symbols as Gray pairs (MSB, LSB), oldest in bits 15:14, even phase first |
| err_in | in | 4 | error slicer decisions of the four even symbols, oldest in bit 3 |
| dac_code | out | 49 | seven 7-bit threshold codes, field s in bits 7s+6:7s |
| trim_code | out | 42 | seven 6-bit offset trims, field s in bits 6s+5:6s |
| cal | out | 1 | CTLE mute during offset calibration |
| rx_word | out | 32 | sixteen symbols, oldest in bits 31:30 |
| rx_valid | out | 1 | rx_word is new, every second clk250 cycle while trained |
| reg_addr | in | 6 | register address |
| reg_wdata | in | 16 | write data, taken when reg_we is high |
| reg_we | in | 1 | write enable |
| reg_rdata | out | 16 | read data of reg_addr, one cycle after the address |
| trained | out | 1 | state is RUN |
| fail | out | 1 | state is FAIL |

Slicer fields, in the order of dac_code and trim_code:

| Field | Slicer | Threshold |
|---|---|---|
| 0, 1, 2 | even data e0, e1, e2 | lower, middle, upper |
| 3, 4, 5 | odd data o0, o1, o2 | lower, middle, upper |
| 6 | even error slicer | the level in dwell |

A slicer's output is high when its input is above its threshold. A higher DAC code raises the threshold, and a
higher trim code raises the slicer's trip point. Mid codes are 64 (DAC) and 32 (trim).

| Parameter | Default | Meaning |
|---|---|---|
| CAL_BLANK_CYCLES | 16 | cycles dropped after every code or trim change in calibration |
| CAL_TIMEOUT_WORDS | 4096 | calibration time-out |

## Registers

Sixteen bits each. Unused bits and unused addresses read 0.

| Address | Name | Access | Bits |
|---|---|---|---|
| 0x00 | CONTROL | rw | 0 start (write 1 to start training from CAL, reads 0), 1 mirror filter mode, 2 live traffic (the PRBS7 checker is not required to leave TRACK), 3 skip calibration (training starts at INIT with the TRIM registers and trip codes at mid code), 4 clear the PRBS7 counters (reads 0) |
| 0x01 | DWELL | rw | dwell length in words, default 256; a write below 64 or above 512 is clamped to that limit and reads back clamped |
| 0x02 | START_LEVELS | rw | 6:0 outer start level, 14:8 inner start level, in LSB from the error slicer's trip code; default 15 and 6 |
| 0x03 | STATUS | ro | 2:0 state (0 IDLE, 1 CAL, 2 INIT, 3 TRACK, 4 RUN, 5 FAIL), 3 trained, 4 fail, 5 CAL time-out, 6 TRACK time-out, 7 a slicer failed calibration, 9:8 INIT retries, 10 PRBS7 checker locked |
| 0x04 | CAL_FAILED | ro | 6:0 slicers that failed calibration, bit s for field s |
| 0x05 | SETTLE_WORDS | ro | words from the first INIT to RUN, saturating at 0xFFFF |
| 0x06 | CAL_WORDS | ro | words spent in the last calibration |
| 0x08 to 0x0B | LEVEL0 to LEVEL3 | ro | 8:0 tracked level as a DAC code with two fractional bits |
| 0x10 to 0x16 | DAC0 to DAC6 | ro | 6:0 DAC code of field s, as driven on dac_code |
| 0x18 to 0x1E | TRIM0 to TRIM6 | rw | 5:0 trim code of field s, as driven on trim_code, default 32; calibration sets them slicer by slicer, and writes during CAL are ignored |
| 0x20 to 0x26 | TRIP0 to TRIP6 | ro | 6:0 trip code of field s, the DAC code at which the trimmed slicer trips at zero input; 64 from a start until calibration finds it |
| 0x28, 0x29 | ERRORS | ro | PRBS7 symbol errors since the first lock, unchecked symbols included, low and high halves, saturating |
| 0x2A, 0x2B | SYMBOLS | ro | PRBS7 symbols since the first lock, low and high halves, saturating |
| 0x30 to 0x3F | TRACK_STATUS0 to 15 | ro | the tracking core's status words, word n at 0x30 + n |

The tracking core's status words at 0x30 to 0x3F:

| Address | Bits |
|---|---|
| 0x30 | 11:0 updates in the second half of the last finished dwell, in fours, 13:12 the level of that dwell |
| 0x31 to 0x33 | read 0 |
| 0x34 | 3:0 level k received enough updates in its last dwell, 5:4 inner loop starved (bit 4 L1, bit 5 L2), 9:8 level in dwell, 10 half of the dwell, 13:12 TRACK phase (0 levels, 1 quantile loops, 2 confirm, kept in RUN), 14 last window passed, 15 quantile loops done |
| 0x35 | 4:0 quantile park in progress or next (0 to 23, 24 once all are done) |
| 0x36 to 0x3D | read 0 |
| 0x3E | 7:0 data code rewrites in RUN, 15:8 level restores after a short dwell, saturating |
| 0x3F | 7:0 largest distance of a midpoint from its window average in the last window, 15:8 largest difference of its two block averages, quarter LSB, saturating |

A write to CONTROL sets bits 1 to 3 and, with bit 0 set, starts training in the same write. A 32-bit read of ERRORS
or SYMBOLS takes two reads, so the counters should be read while they are still (for example after clearing them in
RUN and waiting a known number of words, or in FAIL).

## Training sequence

| State | Entered | Left |
|---|---|---|
| IDLE | reset | CONTROL.start |
| CAL | CONTROL.start with skip calibration clear | all seven slicers done (INIT), or a failed slicer or the 4096-word time-out (FAIL) |
| INIT, TRACK, RUN | calibration passed, or CONTROL.start with skip calibration set | run by the tracking core (20,000-word time-out, two retries, then FAIL with the TRACK time-out bit) |
| FAIL | calibration or tracking failed | CONTROL.start |

CONTROL.start restarts from any state. It also clears the PRBS7 counters, stops the tracking core, which clears
the TRACK time-out bit, the INIT retries and SETTLE_WORDS even when the calibration that follows fails, and sets
every trip code to 64. With skip calibration the trims are whatever the TRIM registers hold. A start with skip
calibration during CAL abandons the calibration and leaves every trim at 32. The tracking core is started five
cycles after the trip codes are final, and STATUS shows INIT from the start until the core reports its own state.

The lane codes follow the state:

| State | dac_code | trim_code |
|---|---|---|
| IDLE, FAIL after calibration | 64 in every field | TRIM registers |
| CAL | the slicer under test at calibration's code, the rest of its phase parked | TRIM registers, set to 32 at the start and written by calibration |
| INIT, TRACK, RUN, FAIL after tracking | 64 in every field until the tracking core writes its codes | TRIM registers |

## Offset calibration

While `cal` is high the CTLE is muted, so every slicer sees zero differential input. The slicers are calibrated one
at a time in field order (e0, e1, e2, o0, o1, o2, error slicer). While a data slicer is calibrated, the data slicers
below it in its phase are parked at DAC code 0 and those above it at 127, and its own DAC sits at 64. The phase's
Gray level then counts the slicers that are high, so the slicer under test is high when the level is above its index
in the phase (level above 0 for e0, above 1 for e1, equal to 3 for e2). The error slicer is read on err. The other
phase keeps code 64 and is not read.

Each measurement drops the first CAL_BLANK_CYCLES cycles after a code or trim change and then takes 64 decisions of
the slicer under test (four a cycle). The output counts as high when more than 32 are high.

1. Trim search. A six-step successive approximation from the MSB, starting at 32. A trial bit is kept while the
   output is still high, because a higher trim raises the trip point. The result is the highest trim at which the
   output is high, so the slicer's offset plus its DAC threshold at code 64 is cancelled to within one trim step.
   If the search ends at 0, trim 0 is measured as well.
2. Trip-code search. From code 64 the DAC code is stepped one code a measurement towards the change of the output.
   Of the two codes around the change, the trip code is the one whose count of high decisions lies nearer 32. With
   no noise at all both counts tie, and the trip code is then the lower code at which the output is low.

A slicer is flagged in CAL_FAILED when the trim search ends at 63 with its output high, or at 0 with its output low,
or when the trip-code search reaches code 0 or 127 without a change. The trims of a flagged slicer stay at the end
of the range, and its trip code stays 64. On the time-out the slicer under test and every slicer after it are
flagged. Calibration writes each trim to its TRIM register while it searches and each trip code to TRIP when it is
found, so the registers hold the results when calibration ends. Any flag or the time-out sends the state to FAIL.

Data that leaks through the mute moves the trims, because a symmetric PRBS7 pattern leaves the count near 32 over a
band of trims as wide as the inner level's leak. We ran tests/rtl/ctrl_tb.sv in Icarus with an inner level of 60 mV,
0.5 mV of noise and offsets of +20, -5, +20, -30, +7, -12 and +11 mV (`+cal_leak=0.02` and `+cal_leak=0.05`). A leak
of 2 % put the trims up to 1.3 steps from the ideal, and a leak of 5 % up to 2.3 steps. The cal_residual row holds
the front end's residual in cal at 1 mV, less than one trim step.

A measurement takes 33 cycles. Every slicer needs at least eight measurements (six trim steps, code 64 and one step
of the trip code), so a calibration with one trip-code step a slicer takes 924 words (the Icarus testbench
tests/rtl/ctrl_tb.sv prints cal_words). The 4096-word time-out leaves room for about 190 further trip-code steps.

## PRBS7 checker

The Gray pair of a symbol is two PRBS7 bits, MSB first, so word bit 15 is the oldest of the sixteen bits of a cycle.
Both phases' symbols are checked.

- Search. Each received bit is compared with the XOR of the bits six and seven before it. After 64 bits in a row that
  agree the checker locks and loads its generator from the last seven received bits. Lock is refused while those
  seven bits are all zero, because an all-zero line also satisfies the recurrence.
- Locked. The generator runs on its own and each symbol is compared with it. A symbol is wrong when either of its
  bits differs, so a single wrong symbol counts once. Four cycles in a row with a wrong symbol drop the lock and the
  checker searches again. A word of sixteen zero bits drops the lock at once, because PRBS7 never holds more than
  six zeros in a row, so such a word means a dead line.
- Counting starts at the first lock after reset or a clear and then never stops. SYMBOLS adds eight symbols every
  cycle and ERRORS adds the wrong ones, and every symbol that cannot be compared (in a dead word or out of lock)
  counts as wrong, so ERRORS keeps rising on a dead line. Both saturate at 2^32 - 1 and are cleared by CONTROL bit 4
  and by CONTROL.start.
- The tracking core's checker condition is met when the checker has been locked with no wrong symbol for the last
  2048 words (4096 cycles), or when CONTROL.live traffic is set.

The checker counts the errors of training too (a data slicer parked by the tracking core loses symbols on its
phase). To count errors in RUN only, clear the counters once trained is high.

## Gearbox

The gearbox pairs two captured 16-bit words into rx_word, the older in bits 31:16. rx_valid is high for one cycle
every second cycle, and only while the state is RUN. Outside RUN rx_valid stays low and rx_word holds its last value
(0 after reset), so that no unchecked data reaches the port and no output follows an unknown input after reset.

## Checks

`make rtl-check` runs Verilator lint (-Wall), Icarus (-g2012) and Yosys read_slang on every RTL file. The unit tests
of the sub-blocks are tests/test_rtl_*.py, with their testbenches in tests/rtl/. They cover the eight offset sign
patterns of R2 on both phases, offsets past the trim range, dead DAC paths, the calibration time-out, a restart
during CAL, the checker's lock, error counts, carry and saturation, the gearbox order and the register defaults.

Two command benches in signoff/fuspam.toml judge the RTL without corners:

| Bench | Script | Figures | Row |
|---|---|---|---|
| reset | scripts/reset_test.tcl | unknown_outputs, release_edges, assert_without_clock | reset_unknown at most 0, reset_release at least 2, reset_assert at least 1 |
| synth | scripts/synth.tcl | latches, flops, cells, area_um2, setup_slack_slow_ns, power_mw, energy_pj_per_bit | synth_latches at most 0, synth_flops at most 1,500, synth_cells at most 8,000; area, slack, power and energy printed |

The reset test (tb/reset_test.sv, Icarus) drives every input except rst_n to X, asserts rst_n for five cycles,
releases it with the clock running and checks every output bit at both clock edges for 64 cycles. Synthesis maps
fuspam_ctrl flat onto the kit's typical library and fails on any latch.

## Size and timing

The synthesis bench (`tclsh scripts/synth.tcl`) maps fuspam_ctrl flat with Yosys and ABC onto the slow library
(sg13g2_stdcell_slow_1p08V_125C, `abc -D 4000`, every net driven by a buf_4 and loaded with 6 fF, so that ABC
buffers), counts the flops and cells, and runs OpenSTA on the netlist at 4 ns with a 5 % derate, no wire load, an
ideal clock and the synchronised reset net left out. Power is taken at the typical library. With the RTL of this
revision it printed:

| Figure | Value |
|---|---|
| flops | 1,385 |
| cells | 7,900 |
| area_um2 | 131,905 |
| setup_slack_slow_ns | −1.488 |
| power_mw | 21.15 |

The flops are inside the 1,500 allowed and the cells inside the 8,000 allowed. Against the previous revision (1,418
flops and 8,583 cells on the same bench) the tracking core keeps the extremes of the three midpoints in one ring in
quarter LSB, its references and offsets in 1/32 LSB, one adder for the midpoint at the head of that ring, and one
comparator for both worst-window figures. The worst slack moved from −1.638 to −1.554 ns, mostly through the registered sign of the window distance and the registered midpoint sample of the extremes ring. Registering the starving case that heads the level datapath's selection brought the slack to −1.19 ns on the same bench, but the netlist grew to 8,014 cells, so it is not in this revision.

The register reads and the calibration's park pattern select a field by comparing the address or slicer with each constant index, instead of a part-select at a multiple of the field width. That took the merged RTL from 7,966 to 7,900 cells with the logic bench's per-case lines unchanged. ABC's result moves by about 60 cells either way under rewrites that leave the logic the same. Keeping the extremes ring as running extremes and window extremes (instead of running and last-block extremes), and rotating the window averages so that the threshold under evaluation is always at one place, each gave 7,971 to 7,987 cells on this bench, so neither is in this revision.

The setup slack is an estimate before placement. The worst paths run from the dwell-end registers through the level
datapath's selection, the level adder and its clamp into the sublevels and the parked code, and from the level sums
through the sum adder. The flow must close them with its own repair and timing.

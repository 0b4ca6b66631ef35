Design review of the plan
=========================

The plan was reviewed before any design work by reviewers who had no part in it and worked from the
requirements and the plan alone. Each fault below was shown with a failing case and the plan was changed.
A second reading of the plan later added S1 and S2. The first transistor lane was then read as a design
review, with short runs of its blocks and model (L1 to L13), and the plan as changed by those rows was read
once more (M1 to M5). The logic, model and corners that followed were read in the same way, with a mutation run
of the logic bench and a trial of the stock flow (N1 to N14), and the plan as changed by them was read once more
with nominal runs of a MOS-capacitor trim and the eye against phase (P1 to P3). No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - The clock placed at the eye centre less the slicer's own delay misses the clock buffers (105 to 250 ps
       from pin to slicer), so the lane samples outside a 0.30 UI eye. The two phases' buffers carry different
       loads.
     - high
     - The lane script measures the delay from each clock pin through the buffers, the real banks and the
       deserializer to the slicer's effective sampling instant at each corner, and places each phase at the
       model's eye centre less its own delay. The odd bank carries a dummy slicer.
     - Lane bench: sample_delay_even_ps and sample_delay_odd_ps beside the delays the model used, and the
       symbol compare at every corner. ``make bathtub`` sweeps the slow-corner clock phase in 25 ps steps.
       With the drawn even bank extracted, the clean-clone run of 3bfc842 measured 111.1, 154.3 and 80.5 ps
       on the even bank against 111.1, 154.6 and 83.9 ps on the schematic odd bank (doc/bank_even.md).
   * - R2
     - Offset calibration reads a phase's three data slicers only as a Gray pair. Offsets of +20, -5 and
       +20 mV read as level 0, so both outer trims run to the rail and a healthy lane fails.
     - high
     - Slicers are trimmed one at a time with the other two parked at the DAC end codes. The lane's encoder
       defines every non-thermometer code (101 reads as level 0).
     - Deserializer bench: every thermometer and non-thermometer code on both phases. The calibration logic
       and the logic bench's eight sign patterns of +20, -5, +20 mV on a phase (cases offsets_*), every trim
       within one step of the offset it cancels.
   * - R3
     - Levels started high put the upper threshold above every level-3 sample at the slow corner. L3 never
       updates, the codes are still, the settle test passes and RUN starts with half the symbols wrong.
     - high
     - Tracking starts low (about +-80 and +-35 mV, outer above twice inner). A level counts as settled only
       after a quarter of its expected updates in its dwell. A time-out re-runs INIT twice, then fails.
     - Harness test from the DAC end codes (tests/test_tracking.py). The planted logic fault (levels started
       at the top code) is the fault logic_init on the logic bench, with its cases start_end_codes_*.
   * - R4
     - The budget priced compression at the CTLE (THD near -37 dB) while the error-rate row holds THD at
       -20 dB, where the upper eye halves and the estimate at the slow corner is 10^-3.8.
     - high
     - The budget is kept per side for the intrinsic CTLE and at THD -20 dB. Outer level at least 220 mV at
       slow, residual peak distortion at most 10 % of the cursor, CTLE THD at most -30 dB at every corner.
     - Frontend bench: ctle_thd_db at every corner (own row ctle_thd). Model bench at every corner:
       ser_log10 at THD -20 dB, and ser_offset6_log10 with 6 mV on every data slicer in its harmful
       direction. Unit test of the THD-to-alpha mapping (0.308 at -20 dB, 0.193 at -25 dB).
   * - R5
     - A transmission gate shorting the CTLE outputs in CAL leaves 16 to 24 mV of live data at the slow
       corner, so the 64-decision majority is a coin toss.
     - medium
     - In CAL the CTLE tail is steered into a dummy pair with its gates at the input common mode, sharing
       the loads. Nothing is added to the output nodes.
     - Frontend bench: cal_residual_sampled_mv with cal set and PRBS7 through the channel (own row
       cal_residual, 1 mV), met after three recorded attempts (doc/notes/cal_residual-attempts.md). Logic bench
       case cal_with_data keeps 4 % of the data on the slicers through CAL.
   * - R6
     - A pattern filter that keeps only symbols whose predecessor is also k settles each level at
       (h0 + h1) a_k, moving the upper threshold about 10 mV.
     - medium
     - Loop k takes every even symbol decided k. A mirror mode takes predecessors k and 3 - k.
     - Harness test on a synthetic channel with h1/h0 = 0.1 in both modes, thresholds known in closed form.
   * - R7
     - Levels are measured through the error slicer and applied through six others. Two offsets at the
       12 mV limit put a threshold 26.5 mV off, and no bench measures the gain difference between DACs.
     - medium
     - Each slicer's trip code at zero input is found after trim, and every threshold is written relative to
       its own trip code.
     - DAC bench: instance_difference_mv. Model bench: ser_mismatch_log10, trained with per-slicer offsets and
       DAC curves of seven fixed-seed mismatch samples at the corner.
   * - R8
     - Every row at every corner and sample, and each fault at every corner, came to 115 to 210 CPU minutes.
     - high
     - The lane runs start first, each mismatch run is one ngspice process with its search in one
       .control block, and faults aim at the short benches.
     - CI prints each bench's run time from the sign-off logs.
   * - R9
     - One 1:4 demux after retiming both phases onto one clock leaves the odd data a half-cycle path with
       negative slack at the slow corner.
     - medium
     - Each phase's symbols are captured on its own clock, by latches on one-of-four window gates, and both
       phases are copied into the output latches in one word window, which opens as clk250 falls.
     - Deserializer bench and the lane's symbol compare at every corner. OpenSTA on the deserializer is not
       run yet (pending).
   * - R10
     - A vdd-referenced ladder with 0.5 um rppd legs fails the 8 mV step at the fast corner in about half of
       10 samples.
     - medium
     - Range +-340 mV at the slicer input, LSB near 5.4 mV, unit resistors at least 1 um wide for an MSB DNL
       of 0.25 LSB at 3 sigma.
     - DAC rows with 10 samples at every corner. ``make dac100`` records 100 samples at the fast corner.
   * - S1
     - Fast corner, levels +-310 and +-103 mV, little distortion. The lower threshold starts at -57 mV, so
       every level-1 sample is decided 0 and loop 1 never updates. L0 parks between levels 0 and 1, the
       update-count rule is never met, and both retries fail an open eye.
     - high
     - While an inner level gets no updates in its dwell, the adjacent outer loop is suspended and that outer
       level steps outward by 4 LSB a rotation until updates arrive.
     - Harness test with those levels and +-10 mV of distortion.
   * - S2
     - The lane and the logic share clk250. A word that changes 0.2 ns after the edge can be caught half old,
       half new by logic whose clock tree adds 0.5 ns, while the flow reports positive hold slack.
     - high
     - The deserializer launches word and err on the falling edge of clk250, half a cycle from the logic's
       rising edge.
     - Deserializer bench: word_delay_min_ps and word_delay_max_ps at every corner. Their use as the flow's
       input delays waits for the flow (pending).
   * - L1
     - The termination's centre tap and the CTLE's gates had no DC path inside the slice, so an idle or AC-
       coupled line floated them and the CTLE drew 1.15 mA at slow with a partner at 0.55 V.
     - high
     - The centre tap is held at about 0.78 vdd by an rppd divider with its cap_cmim. The bench driver is AC-
       coupled (100 nF a leg). A DC-coupled partner must sit between 0.85 and 0.95 V.
     - Frontend bench: ctle_bias_ma, ctle_bias_cm_low_ma and ctle_bias_cm_high_ma at every corner (own rows
       ctle_bias, ctle_bias_cm_low, ctle_bias_cm_high, at least 1.9 mA).
   * - L2
     - At slow the CTLE tail had 0.248 V against a Vdsat of 0.255 V at rest, and THD passed -30 dB by 0.46 dB.
     - high
     - Tails four times wider (Vdsat 0.175 V at slow), an 80 um input pair, degeneration retuned for the pulse
       response.
     - Frontend bench: ctle_thd_db at the slicer input's outer level, AC-coupled and at both ends of the DC-
       coupled range (own row ctle_thd tightened to -32 dB; ctle_thd_cm_low, ctle_thd_cm_high), tail and pair
       margins (own rows tail_margin, pair_margin and their _cm_low and _cm_high forms, at least 0 mV).
   * - L3
     - The cal pair shared one undegenerated tail, so its offset reached the slicers with a gain of 2.5 in
       CAL, and no bench had the CTLE in cal with mismatch.
     - medium
     - The cal pair is a degenerated copy of the input pair with its own tails and a switch across the outputs
       in cal. The strongarm's trim is a complementary bank, balanced at code 32.
     - Slicer bench driven by the front end in cal, the CTLE's devices in the mismatch samples:
       offset_trimmed_mv and the trim range at every corner (own rows slicer_trim_low and slicer_trim_high, at
       least 55 mV each side).
   * - L4
     - The CTLE's output common mode spread from 0.785 to 0.974 V while the benches held the slicer inputs at
       0.85 V or 0.708 vdd, so at fast the real threshold gain was 0.905, not 1.12.
     - high
     - The DACs stay vdd-referenced (M2). The slicer, DAC and DAC-curve decks drive each slicer from its own
       front end, so every figure is taken at the CTLE's own common mode and source impedance.
     - DAC rows at every corner; the model's DAC curve from benches/dac_curve.sp at the corner.
   * - L5
     - A gain spread between DAC paths (0.91 and 1.09) costs 4.8 mV of the lower eye's margin, and the trip
       code removes only the offset.
     - medium
     - Each data slicer of both phases is parked in turn as a quantile loop on its two neighbouring levels,
       and its threshold is the midpoint of its own two codes (M3).
     - Logic bench case gain_spread (+-10 % on both phases); tracking unit tests; the model's mismatch case
       ser_mismatch_log10 at THD -20 dB.
   * - L6
     - Data thresholds were frozen from one instant of a loop that dithers by an LSB, and never followed drift
       in RUN.
     - medium
     - Thresholds from level sums averaged over two 1024-word blocks and rounded once; in RUN a code is
       rewritten only when its averaged midpoint moves by more than 3/4 LSB.
     - Logic bench: thresholds within +-1 LSB of the closed-form midpoints in every case that reaches RUN, 30
       cases with no failed check (an earlier core missed by 0.08 and 0.18 LSB; doc/notes/tracking-quantile-hold.md);
       tracking unit tests with drift in RUN.
   * - L7
     - The harness exited 0 and wrote codes when training ended in FAIL, settle_words = -1 was printed, and
       with h1/h0 = 0.25 the loops locked wrongly and the settle rule took it.
     - high
     - A FAIL or a missing settle count stops the model and lane benches (intrinsic and THD -20 dB); the THD
       -15 dB stretch case prints its worst figure. TRACK ends only with no one-way drift, every level's
       update quota met and the PRBS7 checker locked error-free over 2048 words (a register bit drops this for
       live traffic). Retries start wider; FAIL keeps the averaged thresholds.
     - Model bench: settle_words_intrinsic and settle_words printed, harness exit status checked. Logic bench
       cases h1_0p25, live traffic, idle line and one-level stream, all passing (an earlier core entered RUN on
       a wrong lock at h1/h0 = 0.25; doc/notes/tracking-large-postcursor.md).
   * - L8
     - The estimate linearised jitter by the slope at the eye centre, 3 to 11 decades optimistic, over the
       PRBS7 patterns only.
     - high
     - Jitter integrated numerically over the model's own waveform; the estimate over two PRBS7 periods and
       over every pattern of the largest six cursors, the worse taken.
     - Known-answer tests on a curved waveform, which the linearised formula fails by more than 20 decades
       (tests/test_model_ser.py).
   * - L9
     - thd_db = -20 was printed as a constant, so the model_thd row could not fail.
     - high
     - thd_db, noise_mv and jitter_ps are printed from the values the estimate used.
     - Unit test with alpha set on the main cursor instead of the outer level: thd_db moves from -20 to -8.9
       dB.
   * - L10
     - CI took 45 to 55 minutes on 8 cores, mostly the lane's serial block decks and one 167 ns transient.
     - high
     - Block decks side by side inside the lane script; the transient in two 128-symbol windows from PRBS7
       positions 0 and 128, side by side; the model bench without the delay deck.
     - signoff_all.tcl prints each bench's CPU and wall time; the README names the run. The 30-minute aim is
       not met: a clean-clone CI took 58 to 63 minutes, about 40 to 45 of rows at about seven busy cores
       and 17 of faults (doc/lane_cost.md).
   * - L11
     - The lane's clock edge was placed by the start of its 40 ps ramp while the delay was measured from its
       50 % point.
     - low
     - Placed by the 50 % point.
     - Lane bench prints the placed and the model's phase per bank.
   * - L12
     - Mutated copies of the model with the jitter slope doubled or zeroed, or the odd offsets ignored, passed
       every test.
     - medium
     - Known-answer tests with a non-zero slope and unequal even and odd offsets in both orders.
     - Each mutation, applied to a copy, fails a test in tests/test_model_ser.py or tests/test_model_cli.py.
   * - L13
     - The lane read the word pins by interpolating at the clk250 edge; the capture flops were never read.
     - medium
     - The lane compares what the 20 capture flops took, read after each clk250 rising edge.
     - Lane bench symbol compare (model/lane_measure.py and its tests).
   * - M1
     - With the first cut's sizes no input common mode kept both the CTLE tail and the input pair in
       saturation at ss, 105 C.
     - high
     - As L1 and L2: wider tail and pair, on-chip VCM at about 0.78 vdd, AC-coupled bench driver, DC-coupled
       range 0.85 to 0.95 V.
     - Frontend bench margins at every corner; crossed corners (doc/crossed_corners.md), where ss at -40 C
       gives the smallest tail margin, 34 mV, in a run made by hand.
   * - M2
     - A replica cannot set the common mode of fourteen ladder outputs.
     - high
     - No replica; the DACs stay vdd-referenced and are characterised at the CTLE's own output common mode.
     - DAC and slicer benches driven by the front end.
   * - M3
     - An error slicer comparing decisions with a data slicer cannot see a gain difference in an open eye.
     - medium
     - Quantile loops on every data slicer of both phases (L5).
     - Logic bench case gain_spread; model mismatch case.
   * - M4
     - Two 128-symbol windows at 14 CPU s/ns still gave 31 to 33 minutes on the critical path.
     - medium
     - Delay found in one transient, lead-in and tail from the pulse's span, block decks side by side, the
       model bench without the delay deck. The deck was profiled (doc/lane_cost.md).
     - CI time per bench printed. The lane decks search their operating point by source stepping first and
       the deserializer has 886 transistors instead of 1,604, but a window's transient still takes about 16
       CPU s/ns, so this fault is not closed.
   * - M5
     - In an idle line the levels fell and the rewritten upper threshold moved 6.4 LSB, so a quarter of
       level-2 symbols read as 3 on resume.
     - medium
     - RUN rewrites codes only from rotations in which every level met its update quota; otherwise the codes
       hold and the levels return to the last good average.
     - Logic bench case idle_in_run (no symbol error after resume); tracking unit test with a 4000-word
       idle line.
   * - N1
     - Each trim unit was five cap_cmim in series whose inner nodes reached vss only through an off minimum
       NMOS (6e-15 S at ss, -40 C), so 1,792 nodes of the frontend bench's slicers floated. The deserializer
       bench needed a 1 Tohm shunt, and a drawn bank would have carried 630 caps and 315 tie-offs a slicer.
     - high
     - Each binary bit on each side is one switched MOS capacitor on the drain node (minimum sg13_lv_nmos,
       m = 2^i, drawn as instances of m = 2) over a local inverter scaled with its units. Every node is a gate,
       a driven node or a node of the core. The trim costs 102 device instances a slicer, 66 of them
       capacitors. The deserializer bench dropped its shunt. The frontend bench at ss, -40 C still finds no
       operating point from zero without KLU or a shunt, now at a termination resistor node and a CTLE
       capacitor node, so crossed_ss_cold_operating_point stays open with that reason.
     - Slicer rows at every corner with 20 samples; deserializer bench at every corner without rshunt; the
       frontend bench at ss_cold by hand (doc/notes/frontend-ss-cold-operating-point.md); the lane prints
       window_cpu_s_per_ns, before and after in doc/lane_cost.md.
   * - N2
     - A one-LSB code step 63 to 64 from 4 kohm pins with 50 ps edges swung the threshold 7.8 LSB (44 mV)
       past its final value for about 3 ns.
     - medium
     - The cause was the ladder itself: about 32 fF to the substrate on every rppd unit delays each lower bit
       by about 0.12 ns, so at a carry the MSB side arrives first. The ladder is 4 um wide rppd (less
       capacitance per ohm) with a 6.3 pF output filter (6.4 ns pole), and each code pin drives a
       7.5/3 um inverter for the thp legs and an 18/6 um inverter after it for the thn legs, so rising and
       falling legs of a ladder switch within 3 ps at tt and slow and 21 ps at fast. A one-LSB step settles to
       0.1 LSB in about 15 ns, inside the 16 cycles for which tracking ignores votes after a move of the
       error DAC.
     - dac_step bench at every corner, row dac_step_excursion (at most 1 LSB): 0.47, 0.40 and 0.71 LSB at
       tt, slow and fast in the runs made while designing; the DAC rows with 10 samples at every corner.
   * - N3
     - cal_residual was read at the clock's 50 % point, 35 to 80 ps before the slicers' effective sampling
       instant.
     - low
     - The frontend bench measures the slicers' sampling delay at the corner (a step through a fifth front
       end, its position bisected on a slicer) and takes the worst residual within 25 ps of every sampling
       instant. The slicers carry the lane's banks, SR latches, route and threshold DACs at mid code.
     - Own row cal_residual (1 mV) on that figure at every corner: 0.90, 0.91 and 0.86 mV at tt, slow and
       fast in the runs made while designing (doc/notes/cal_residual-attempts.md).
   * - N4
     - Training calibrated with a 1.5 mV trim step while the slicers measured 2.05 to 2.31 mV.
     - medium
     - Four short lane decks bisect every slicer's trip point through the pads at trim 32 and the step of e0
       and e1 at trims 0 and 63 at the corner. The lane writes them for the harness, prints the step and the
       offsets, and fails without them.
     - Model and lane benches at every corner print trim_step_mv and each slicer's offset; lane_slicer_trim
       left the pending list.
   * - N5
     - The pulse deck fired the slicers at fixed instants, and their sampling dip stayed in the model's pulse.
       The placement moved 65 to 140 ps; at tt the lane sampled 139 ps after the transistor eye's centre.
     - high
     - The pulse and background decks hold both clock pins low, so the pulse carries the slicers' load but no
       dip. The model places at the midpoint of its worst eye's width at half height, which a dip does not
       move, and the lane never re-places. The slicers fire at that phase only in the transistor windows.
     - Own rows placement_error_even and placement_error_odd (within 25 ps): the transistor eye's half-height
       centre less the placed sampling instant, at every corner (7.0 / 7.1, 7.3 / 7.6 and 6.7 / 7.5 ps at tt,
       slow and fast in the clean-clone run of 1b4a4df). tests/test_lane_measure.py: a flat-topped eye with a
       6 % dip at the placed phase gives an error of 0.
   * - N6
     - The eye rows and model_agreement took each eye at its own best phase; at the lane's placement the
       transistor eye was 126 mV at tt, and the model differed by 30 %.
     - high
     - Lane and model print the worst eye at the placed phase beside the best-phase eye, and the model
       agreement at both.
     - Own row model_agreement_placed (20 %) beside the locked model_agreement, at every corner: 11.2 and
       1.1 % at tt and slow, and 23.4 % at fast, where the transistor eye at the placed phase (120.2 mV)
       carries the slicers' own sampling dip that the held-clock pulse leaves out of the model (148.4 mV).
       The fast corner stays on the pending list until the model adds the dip as a measured term.
   * - N7
     - The error-rate estimate sampled each THD case at its own eye centre, not at the lane's placement, and
       was not monotonic in THD.
     - medium
     - Every case samples at the intrinsic case's placement and takes the worse of -15 and +15 ps.
     - tests/test_model_placement.py: the estimate rises at every step from -25 to -12 dB on a two-tap pulse
       and on the slow corner's inputs; the model_ser row on the worse of the two phases.
   * - N8
     - thd_db was a round trip (alpha set from the outer level at the linear eye centre, THD computed back
       from the same level), so it always printed -20.
     - medium
     - alpha is set from the mean level-3 sample before compression at the sampling phase, and thd_db is
       computed from the cubic at the level the estimate's own PRBS7 samples give at the placement. The model
       bench also prints the THD -20 dB estimate with evenly spaced thresholds (ser_even_log10).
     - tests/test_model_placement.py: alpha set for a 400 mV sine prints about -30 dB; the model_thd row on the
       computed figure.
   * - N9
     - settle_words is the sequencer's schedule (level blocks, 24 parks, the 2,048-word confirm window) and
       read 12,811 at every corner, while the thresholds reached their RUN codes within 3,300 to 5,000 words.
     - medium
     - The settle row stays on SETTLE_WORDS, counted from the first INIT across retries, so a retried run
       cannot pass it. The model bench prints beside it threshold_settle_words (the last word at which a data
       code was more than one code from its RUN code, quantile parks left out) and cal_words.
     - Model bench rows model_settle, model_threshold_settle and model_cal_words at every corner.
       tests/test_settle_figures.py: clean PRBS7 streams at 160 and 240 mV (3,109 and 6,211 words in the harness runs made by hand on those streams). The
       logic bench checks SETTLE_WORDS against its own count from the first INIT.
   * - N10
     - Mutations made one at a time survived every test: SETTLE_BAND and DRIFT_BAND widened, the idle restore
       removed, a half-code bias in the trip search, the PRBS7 error counter stuck at 0, RUN never rewriting.
     - high
     - Cases with a gain ramp and a gain wobble in TRACK, a drift in RUN, injected errors counted against the
       bench's own count, noise-free trip codes checked within half a code, short and long idles in RUN with
       the data codes watched on every cycle. A case that fails stays in the case file as a listed miss with
       its reason.
     - ``make mutations`` (outside CI) applies each patch in tests/mutations/ to a copy and records in
       doc/logic_bench.md the cases that failed it. In its last run five of the six were caught; the idle
       restore's removal survives and stays in the record.
   * - N11
     - The PRBS7 checker locked on an all-zero stream, so a lane deciding level 0 on every symbol read as
       locked and clean.
     - medium
     - Lock is refused while the history is all zero and dropped on a word of zeros, which no PRBS7 word holds.
       Counting starts at the first lock after reset or clear and never stops, and a symbol that cannot be
       checked counts as an error.
     - Logic bench case dead_line (ERRORS rises by 8 a cycle, the checker out of lock); tests/test_rtl_prbs7.py.
   * - N12
     - fuspam_ctrl mapped to 19,654 cells and 3,377 flops with every code in three registered copies; a trial
       of the stock flow missed setup by -1.07 ns at slow and took about an hour.
     - high
     - One registered copy of each lane code in the top, written by calibration and tracking through narrow
       ports; one-hot states and registered enables; the three thresholds' window checks, the level sums and
       the code writes share one datapath each and run one after another; references and offsets in 1/32 LSB.
     - Synth bench rows synth_flops (at most 1,500) and synth_cells (at most 8,000) on the slow library at
       4 ns: 1,385 flops and 7,900 cells (131,905 um2) in the run the README names. The unplaced setup slack at slow with the 5 % derate and the power at typical are
       printed; the routed slack waits for the flow.
   * - N13
     - A dwell of 3,337 words or more could never train inside the 20,000-word time-out.
     - medium
     - The DWELL register clamps to 64 to 512 words and reads back the clamped value. A dwell under 32 words
       kept a quota of zero before; the quota is now never zero.
     - Logic bench cases dwell_largest (0xFFFF, reads 512 words, trains) and dwell_smallest (1, reads 64).
   * - N14
     - The DAC fault reran all 30 DAC mismatch samples and took most of CI's 17 minutes of faults.
     - medium
     - The fault plants the thp ladder's bit-5 leg drawn as R instead of 2R and fails the short dac_step
       bench's static rows at nominal.
     - Fault dac_leg on row dac_static_step_min (a smallest step of -31.0 mV at tt in a run of the patched
       copy); CI's fault time printed.
   * - P1
     - MOS-capacitor units sharing the trim pin's driver through the lane's 4 kohm stepped the wrong way by 22
       to 36 mV at code 31 to 32.
     - high
     - Each bit on both sides has its own local inverter scaled with its units; drain_p takes the inverted bit,
       so the trim rows keep their sign. The slicer bench drives the trim pins through 4 kohm as the lane does.
     - Own row slicer_trim_wrong_way (at most 0.5 LSB) from a sweep of all 64 codes at every corner.
   * - P2
     - Re-placing from a pass that fires the slicers chases the dip, and placement error by argmax can exceed
       25 ps when the placement is right.
     - high
     - Placement from the held-clock pulse, never re-placed; the error judged on the half-height centre.
     - Rows placement_error_even and placement_error_odd; the known-answer test of N5; a repeated model run
       returns the same phase (tests/test_model_placement.py). ``make bathtub`` at slow is recorded with the
       datasheet.
   * - P3
     - A static monotonicity row at nominal misses a planted fault on the MSB leg or on legs 0 to 2.
     - medium
     - The dac_step bench holds the smallest and the largest static step at nominal, and the planted leg is
       named in the patch (bit 5 of the thp ladder).
     - Own rows dac_static_step_min (at least 0) and dac_static_step_max (at most 8 mV); the patched copy fails
       both.

Lesser points of the review of the logic: the reset test now releases rst_n between clock edges and fails
unless the internal reset rises on the second rising edge after it (own rows reset_release and reset_assert;
tests/test_rtl_reset.py runs a copy with rst_n wired straight to the internal reset and sees the failure).
track_timeout and the retry count clear on every start, also one whose calibration then fails. doc/registers.md
and doc/tracking.md give the same bits for TRACK_STATUS4 (0x34). doc/model.md's results table comes from the
clean-clone run that the README names.

Lesser circuit points of the same review: every size in the StrongARM now has its reason beside it. The
frontend bench loads the slicers' thresholds with the lane's threshold DACs at mid code and their outputs with
the SR latches and route of the banks. The slicer bench's trip points are taken in cal, while the offsets that
training uses come from the lane's own decks, which drive the slicers through the pads and the CTLE in normal
operation. The deserializer bench still moves its latch outputs a fixed 275 ps after the clock pin at every
corner. Its word launch rows are therefore taken at one data delay, and the deserializer's timing with the real
slicers and latches at each corner is held by the lane's symbol compare, which takes what the capture flops
hold. pyibis-ami goes into requirements.txt with the IBIS-AMI model that imports it.

The drawn even bank showed a gap in the schematic's wire loads: the StrongARM's drain nodes had none, and
the drawn drain lines carry about 8 fF each. With minimum 0.15/0.13 um units that wiring diluted the trim to
58 % of its step at slow. The trim units are now 0.15/0.20 um, which switch more channel than overlap, and the
schematic carries the drawn drain and output wiring, so the odd bank and the slicer bench see the same loads
as the drawn bank (doc/notes/bank-diluted-trim.md). The first drawing also ran the clock trunk beside inp,
with 31 fF between them and 0.5 fF to inn; the trunks are now shielded (doc/notes/bank-clock-coupling.md).

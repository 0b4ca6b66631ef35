Design review of the plan
=========================

The plan was reviewed before any design work by reviewers who had no part in it and worked from the
requirements and the plan alone. Each fault below was shown with a failing case and the plan was changed.
A second reading of the plan later added S1 and S2. No limit was eased.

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
   * - R2
     - Offset calibration reads a phase's three data slicers only as a Gray pair. Offsets of +20, -5 and
       +20 mV read as level 0, so both outer trims run to the rail and a healthy lane fails.
     - high
     - Slicers are trimmed one at a time with the other two parked at the DAC end codes. The lane's encoder
       defines every non-thermometer code (101 reads as level 0).
     - Deserializer bench: every thermometer and non-thermometer code on both phases. The calibration logic
       and its eight-pattern case are not built yet and stand in the pending list.
   * - R3
     - Levels started high put the upper threshold above every level-3 sample at the slow corner. L3 never
       updates, the codes are still, the settle test passes and RUN starts with half the symbols wrong.
     - high
     - Tracking starts low (about +-80 and +-35 mV, outer above twice inner). A level counts as settled only
       after a quarter of its expected updates in its dwell. A time-out re-runs INIT twice, then fails.
     - Harness test from the DAC end codes (tests/test_tracking.py). The planted logic fault (levels started
       at the top code) is not built yet and stands in the pending list.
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
       cal_residual, 1 mV). It misses at the slow corner and stands in the pending list. The logic case that
       keeps data running through CAL comes with the calibration logic (pending).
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
     - DAC bench: instance_difference_mv. The model case with per-slicer offsets and mismatch curves waits for
       offset calibration (pending).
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
     - Each phase is demultiplexed on its own clock and both are captured on clk250.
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

# fuspam

fuspam is a PAM4 receiver slice for 2 GBd (4 Gb/s) on IHP SG13G2 1.2 V CMOS, from the pad to a parallel word. It is
meant for the ports of network switch and retimer chips. Its point is automatic threshold tracking. Four sign-sign LMS
loops track the four received levels through one shared error slicer, and each data threshold is set midway between
its two neighbouring levels, so the three eyes stay open when the front end compresses.

```
 bench driver     channel (own model)      fuspam lane (transistors, ngspice)                          logic (SystemVerilog)
 PAM4 PRBS7   -> package + board trace -> termination -> CTLE --+--> even bank, drawn: 3 data + 1 error SA --+
 800 mVppd       coupled RLGC, -7 dB      2 x 50 ohm     2 mA    |    threshold pair, SC trim, SR latch        |
 80 ps edges     at 1 GHz                 rppd, 200 fF   cal     +--> odd bank: 3 data StrongARM + dummy ------+
                                                                        ^   ^                                 |
 ckp, ckn 1 GHz -> clock buffers ---------------------------------------+   7 threshold DACs (7-bit R-2R) <---+-- fuspam_ctrl: training,
 ibias 50 uA    -> CTLE tail mirror                                          |   and 6-bit trims                  |   offset calibration,
                                              per phase: encoder -> 1:4 demux -> word[15:0], err[3:0] on clk250  tracking, PRBS7 check,
                                                                                                                  registers, 2:1 gearbox
                                                                                                                  -> rx_word[31:0]
```

The leaf cells are xschem schematics in cells/. The levels above them (frontend, banks, deserializer, lane) are
hand-written SPICE in spice/. The even bank is also drawn, by a Magic Tcl script (layout/bank_even.tcl,
doc/bank_even.md), and every bench simulates its capacitance extraction in place of its schematic. The odd bank
stays a schematic with estimated wire loads. The logic is fuspam_ctrl in rtl/: the training sequencer (CAL, INIT, TRACK, RUN,
FAIL), the slicers' offset calibration, the tracking core (rtl/fuspam_track.sv), the PRBS7 checker, the register
block and the 2:1 gearbox. Its ports and registers are in doc/registers.md. The top holds the only registered copy
of each lane code, which calibration and the tracking core write through narrow ports, and the tracking core
evaluates its thresholds one after another through shared adders (doc/tracking.md). The model in model/ takes the block
simulations of each corner, and a Verilator harness in tb/ runs the whole fuspam_ctrl around it. The transistor
lane then runs with the DAC and trim codes that the logic found on the model.

## Input common mode and channel

The slice sets its own input common mode. The termination's centre tap is held at about 0.78 vdd (0.89, 0.94
and 0.98 V at the slow, typical and fast corners) by an rppd divider, so an AC-coupled line needs nothing from
its partner. The bench driver is AC-coupled by 100 nF a leg. A DC-coupled partner must hold its common mode
between 0.85 and 0.95 V, over which the frontend bench keeps both the CTLE's tail and its input pair in
saturation at every corner (doc/notes/frontend-common-mode.md).

The channel is our own coupled RLGC model of a package and a board trace, with skin and dielectric loss. Its
binding figure is the loss, -7.0 dB Sdd21 at 1 GHz with the pads. The board trace keeps physical line values for
100 um FR4 stripline, which loses about 11 dB/m at 1 GHz, so the trace is about 0.6 m long (598 mm) to reach
that loss. No compliance with a standard is claimed.

## Results

Every figure below comes from one clean-clone run of `bash .ci/run` (commit 3bfc842, 8 cores, `make test`, whose
sign-off tables are build/signoff/fuspam/spec/table.md and values.csv), unless its row names another run. The
transistor lane ran with the codes that the logic found on the model. The even bank is simulated as its layout's
capacitance extraction in every lane, model and frontend run; every other block is a schematic with estimated wire
loads, and the model's figures are from the model on those block runs. Block figures are the worst of the
mismatch samples that the row asks for. Rates from the model are estimates with 3 mV rms noise and 10 ps rms
jitter. A short transistor run proves no low error rate: it counts symbols. In that run every slicer-bench run at
the fast corner stopped, because the trip at trim code 0 lay outside the search window once the trim units became
0.15/0.20 um. The window is wider from commit 43faf34, and the fast slicer figures below come from the 20 fast
samples of the clean-clone run of 43faf34, and its wrong-way sweep from `signoff sim signoff/fuspam.toml slicer
--corner fast --samples 2` on the same deck.

| Row | Figure | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|---|
| prbs_typical, prbs_corners | PRBS7 symbol errors, captured by the logic's input flops | 0 | 0 | 0 | 0 | lane bench, transistor lane, even bank extracted |
| prbs_symbols | symbols compared, two windows of 128 from PRBS7 positions 0 and 128 | at least 254 | 256 | 256 | 256 | lane bench |
| eye_height | worst of the three eyes at the slicer inputs, height at its best phase (mV) | at least 50 at slow | 154.2 | 170.9 | 136.0 | lane bench, even bank extracted |
| | the same eye at the placed phase, even / odd bank (mV) | | 133.9 / 133.7 | 156.4 / 156.6 | 116.8 / 115.5 | lane bench, even bank extracted, odd bank schematic |
| placement_error_even, placement_error_odd (own) | transistor eye's half-height centre less the placed sampling instant, even / odd (ps) | within 25 | 7.4 / 7.3 | 7.6 / 7.5 | 6.3 / 5.6 | lane bench, model placement on the transistor lane |
| eye_width | the same eye, width (UI) | at least 0.30 at slow | 0.726 | 0.700 | 0.718 | lane bench, even bank extracted |
| energy, energy_stretch | energy per bit, all lane supplies and the bias (pJ/bit) | at most 7 at tt (stretch 5) | 2.98 | 2.52 | 3.72 | lane bench |
| model_agreement | model against transistors, worst eye height at each eye's best phase (%) | at most 20 | 9.03 | 4.82 | 13.95 | lane bench, model and transistor lane |
| model_agreement_placed (own) | the same at the placed phase (%) | at most 20 | 18.82 | 8.78 | 20.57 (missed, pending) | lane bench, model and transistor lane |
| | delay from clock pin to effective sampling instant, even / odd (ps) | | 111.1 / 111.1 | 154.3 / 154.6 | 80.5 / 83.9 | lane bench, one transient |
| | trim step that training used, from the lane's own decks (mV) | | 3.65 | 3.23 | 4.25 | lane bench |
| | wiring capacitance of the drawn even bank (fF) | | 950.2 | 950.2 | 950.2 | lane bench, read from the extraction |
| model_settle | words from the first INIT to RUN at THD -20 dB, retries included (CAL not counted) | at most 20,000 | 12882 | 12884 | 11848 | lane bench, fuspam_ctrl on the model |
| model_threshold_settle, model_cal_words (own) | last word at which a data code was more than one code from its RUN code, parks left out; CAL words | printed | 6211; 1491 | 6213; 1531 | 5177; 1491 | lane bench |
| model_ser | estimated SER at THD -20 dB, log10, worse of PRBS7 and every ISI pattern, at the placement -15 and +15 ps | at most -6 | -21.3 | -28.7 | -14.7 | lane bench, model |
| model_ser_even (own) | the same with evenly spaced thresholds (0 and +-2/3 of the tracked outer level) | printed | -10.3 | -13.8 | -4.2 | lane bench, model |
| model_ser_thd15 | estimated SER at THD -15 dB, log10 (stretch) | at most -6 | -6.6 | -6.7 | -3.1 (missed) | lane bench, model |
| model_thd, model_noise, model_jitter | THD, noise and jitter that the estimate used | -20 dB, 3 mV, 10 ps | -20, 3, 10 | -20, 3, 10 | -20, 3, 10 | model bench |
| | estimated SER at THD -20 dB, 6 mV on every data slicer in its harmful direction, log10 | | -14.7 | -20.4 | -9.5 | lane bench, model |
| | estimated SER at THD -20 dB, seven mismatch samples' offsets and DAC curves, log10 | | -23.3 | -26.7 | -13.7 | lane bench, model |
| model_residual_isi, model_outer_level (own) | residual peak distortion (% of the main cursor) and outer level (mV) at slow | at most 10, at least 220 | | 6.6, 285.0 | | lane bench, model |
| bank_offset | offset after trim, worst of the even bank's four slicers over 10 samples (mV) | at most 12 | 3.33 | | | bank bench, extracted even bank (signoff/bank_even.toml) |
| slicer_offset | offset after trim, worst of 20 samples (mV) | at most 12 | 3.59 | 2.88 | 4.19 | slicer bench, front end in cal |
| slicer_offset_untrimmed | offset before trim, worst of 20 samples (mV) | printed | 32.7 | 33.6 | 33.5 | slicer bench, front end in cal |
| slicer_trim_low, slicer_trim_high (own) | trim range from code 32, worst of 20 samples (mV) | -55 and +55 | -118.3 / 115.6 | -101.6 / 99.0 | -140.2 / 135.4 | slicer bench |
| slicer_trim_wrong_way (own) | largest wrong-way step over all 64 trim codes, pins through 4 kohm (LSB) | at most 0.5 | 0 | 0 | 0 (`signoff sim`, deck of 43faf34) | slicer bench, nominal sweep |
| dac_monotonic | smallest step over +-300 mV, worst of 10 samples (mV) | at least 0 | 4.80 | 4.92 | 4.78 | dac bench, at the CTLE's common mode |
| dac_step | largest step over +-300 mV, worst of 10 samples (mV) | at most 8 | 6.12 | 6.41 | 6.03 | dac bench |
| dac_step_excursion (own) | largest excursion past the final threshold, one-LSB steps 31/32, 63/64, 95/96 from 4 kohm pins (LSB) | at most 1 | 0.47 | 0.40 | 0.71 | dac_step bench, nominal |
| dac_static_step_min, dac_static_step_max (own) | smallest and largest static step at nominal (mV) | at least 0, at most 8 | 5.54 / 5.58 | 5.77 / 5.99 | 5.33 / 5.51 | dac_step bench |
| dac_span_low, dac_span_high | lowest and highest threshold, worst of 10 samples (mV) | -300 and +300 | -340.2 / 337.3 | -361.4 / 357.7 | -330.7 / 327.7 | dac bench |
| return_loss | differential return loss, 10 MHz to 2 GHz (dB) | at most -12 | -20.0 | -18.4 | -20.1 | frontend bench |
| ctle_thd (own) | CTLE THD at the outer level, AC-coupled (dB) | at most -32 | -49.7 | -48.6 | -50.4 | frontend bench |
| ctle_thd_cm_low, ctle_thd_cm_high (own) | the same with a DC-coupled partner at 0.85 and 0.95 V (dB) | at most -30 | -50.1 / -49.6 | -48.9 / -47.4 | -50.3 / -50.4 | frontend bench |
| tail_margin, pair_margin (own) | CTLE tail and input pair Vds - Vdsat, AC-coupled (mV) | at least 0 | 168 / 173 | 79 / 116 | 252 / 217 | frontend bench |
| tail_margin_cm_low, pair_margin_cm_high (own) | tail at 0.85 V and pair at 0.95 V, the tighter ends (mV) | at least 0 | 93 / 161 | 45 / 64 | 139 / 250 | frontend bench |
| ctle_bias (own) | CTLE tail current, AC-coupled (mA) | at least 1.9 | 2.10 | 2.07 | 2.18 | frontend bench |
| cal_residual (own) | worst residual within 25 ps of each measured sampling instant, cal set, PRBS7 running, the lane's banks and DACs as load (mV) | at most 1 | 0.68 | 0.63 | 0.62 | frontend bench, even bank extracted |
| deserializer_words (own) | wrong word bits over every code on both phases | 0 | 0 | 0 | 0 | deserializer bench |
| word_launch_min, word_launch_max (own) | word change after the falling edge of clk250 (ps) | 0 to 1000 | 199 to 214 | 282 to 304 | 147 to 154 | deserializer bench |
| logic_bench, logic_cases | failed checks and cases of the logic bench | 0 and at least 3 | 0 of 44 | | | logic bench, RTL |
| logic_listed_misses (own) | listed cases that failed (gain_ramp_slow and gain_wobble_slow, doc/logic_bench.md) | printed | 2 | | | logic bench, RTL |
| reset_unknown | outputs unknown after reset with X on every input | 0 | 0 | | | reset test, RTL in Icarus |
| reset_release, reset_assert (own) | rising edges from the release of rst_n to the internal release; assert before any clock | at least 2; 1 | 2; 1 | | | reset test, RTL in Icarus |
| synth_flops, synth_cells (own) | flops and cells of fuspam_ctrl mapped for the slow library at 4 ns | at most 1,500 and 8,000 | 1385, 7900 | | | synth bench |
| synth_latches (own) | latches after synthesis | 0 | 0 | | | synth bench |
| synth_area, synth_setup_slack_slow (own) | cell area (um2); setup slack at slow with a 5 % derate, unplaced, ideal clock (ns) | printed | 131905; -1.49 | | | synth bench, OpenSTA |
| synth_power, synth_energy (own) | logic power at 250 MHz at typical (mW), and per bit at 4 Gb/s (pJ/bit) | printed | 21.2; 5.29 | | | synth bench, OpenSTA |

The lane's energy row covers the lane's supplies and bias, not the logic. OpenSTA puts fuspam_ctrl at 21.2 mW at
typical (5.3 pJ/bit at 4 Gb/s), from the synthesized netlist with PRBS7 activity on the lane inputs and an idle
register port, an estimate before placement and without a clock tree. The restructuring took it from 48.6 mW
(12.1 pJ/bit, `tclsh scripts/synth.tcl` on the logic of commit 3469c8b), and most of what is left is the flops' own clock power, which
runs in RUN as in training. Lane and logic together are about 8.3 pJ/bit at typical, above the 7 pJ/bit that the
lane alone meets. The unplaced setup slack at slow is -1.49 ns; the flow, which is not built yet, signs the routed
slack.

The clocks are placed once, from pulse and background decks whose slicers' clocks are held, at the midpoint of
the model eye's width at half its height. The transistor eye's own half-height centre lies 5.6 to 7.6 ps from the
placed instant at every corner. At the placed phase the transistor eye carries the slicers' own sampling dip, so
it reads 133.7, 156.4 and 115.5 mV against 154.2, 170.9 and 136.0 mV at its best phase. The model, which has no
dip, agrees within 18.8 % at tt and 8.8 % at slow, and misses the 20 % row at fast (20.6 %, pending). What the
tracking buys: at THD -20 dB the model's error-rate estimate is 10^-21.3, 10^-28.7 and 10^-14.7 with the tracked
thresholds against 10^-10.3, 10^-13.8 and 10^-4.2 with evenly spaced ones (0 and +-2/3 of the tracked outer level).

In the same run the drawn even bank and the schematic odd bank, which now carries the drawn drain and output
wiring as its wire loads, sampled within 0.3 ps of each other at tt and slow (3.4 ps at fast) and gave eyes
within 1.3 mV of each other at the placed phase. doc/bank_even.md compares them further.

The rows still open are listed in signoff/pending, which CI prints: the IBIS, AMI and flow rows, the parts not
built yet, what failed at the crossed corners and CI's time. Further notes are in doc/ (model, tracking, logic
bench, registers, lane cost, deserializer, threshold DAC, crossed corners, even bank) and doc/notes/ (design
failures met, with cause and fix). doc/design_review.rst holds the review of the plan, of the first lane and of
the logic.

## Running

Two commands do all the set-up on a fresh machine (a Python venv with numpy, scipy, scikit-rf, matplotlib and
pytest, the xschem netlists, the channel, and the Verilator builds of the training harness and the logic bench):

| Command | What it does |
|---|---|
| `make lane` | the transistor lane at the typical corner, trained by the logic on the model, and its eye in doc/plots/eye_tt.png |
| `make test` | the pending list, then `signoff run` on every configuration in signoff/ with the measurement tests side by side, each bench's CPU and wall time, the tests' result and the verdicts |

A whole `bash .ci/run` on a clean clone of commit 3bfc842 (empty HOME, 8 cores) took 4,332 s (72 minutes): 304 s
for the drawn bank's configuration (DRC, LVS, extraction, 10 bank-bench samples and the via fault), then 3,924 s
for signoff/fuspam.toml, 309 s of them planted faults, with the measurement tests (6 minutes) beside the sign-off.
Its rows took 442 CPU minutes (lane 213, model 68, slicer 64 with its fast runs stopped early, DAC 36, frontend 36,
deserializer 20, dac_step 4).
The lane's trim decks now test on every other clock edge, which doubled their time. The landing check of the
previous work (commit 6373923) took 3,462 s. The 30-minute aim is not met; doc/lane_cost.md records what was tried.

`signoff` is a tool this project needs; it is installed on the machine and is not part of the tree. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list. The tools used where they are installed: ngspice 45, xschem, Verilator, Icarus Verilog, Yosys with
read_slang, OpenSTA, the IHP SG13G2 kit under $PDK_ROOT. .ci/run installs the Debian packages it needs, builds everything
with `make -j all` and calls `make test`.

Other targets:

| Target | What it does |
|---|---|
| `make rtl-check` | Verilator lint, Icarus and Yosys on fuspam_ctrl |
| `make reset-test`, `make synth` | the reset test in Icarus and the synthesis that counts latches, as the sign-off benches run them |
| `make logic_bench` | builds the logic bench (doc/logic_bench.md) |
| `make mutations` | applies each deliberate test bug in tests/mutations/ to a copy, runs the logic bench on it and records the cases that failed it in doc/logic_bench.md |
| `make crossed` | each block's shortest bench at six crossed corners, recorded in doc/crossed_corners.md |
| `make dac100` | 100 DAC mismatch samples at the fast corner, recorded in doc/dac_fast_100.md |
| `make bathtub` | the slow-corner lane with its clock phase swept in 25 ps steps |
| `make layout` | draws the even bank (build/gds/bank_even.gds) and its picture, doc/plots/bank_even_layout.png |

doc/dac_fast_100.md was recorded on the first lane's DAC bench and has not been re-run on the present one. The
bathtub has not been run on this lane, so no result of it is recorded.

Plots: doc/plots/channel_loss.png is generated by `make doc/plots/channel_loss.png`. doc/plots/eye_tt.png is drawn
by model/plot_eye.py from the typical lane run of the clean-clone check named above (transistor lane, even bank
extracted).
doc/plots/training_slow.png is drawn by model/plot_training.py from the harness trace of a model bench run at the
slow corner, THD -20 dB (doc/model.md names the run).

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

Every figure below comes from one clean-clone run of `bash .ci/run` (commit 1b4a4df, 8 cores, `make test`, whose
sign-off tables are build/signoff/fuspam/spec/table.md and values.csv), unless its row names another run. The
transistor lane ran with the codes that the logic found on the model. Everything is simulated on the
schematics, since no layout exists yet; the model's figures are from the model on those schematic block runs.
Block figures are the worst of the mismatch samples that the row asks for. Rates from the model are estimates
with 3 mV rms noise and 10 ps rms jitter. A short transistor run proves no low error rate: it counts symbols.
In that run sign-off voided the lane and model benches at the fast corner, because the lane script's notice of a
retried trim deck quoted ngspice's error line (since reworded); the fast figures below are those the two benches
printed in it.

| Row | Figure | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|---|
| prbs_typical, prbs_corners | PRBS7 symbol errors, captured by the logic's input flops | 0 | 0 | 0 | 0 | lane bench, transistor lane |
| prbs_symbols | symbols compared, two windows of 128 from PRBS7 positions 0 and 128 | at least 254 | 256 | 256 | 256 | lane bench, transistor lane |
| eye_height | worst of the three eyes at the slicer inputs, height at its best phase (mV) | at least 50 at slow | 167.5 | 177.0 | 151.9 | lane bench, transistor lane (bank not drawn yet) |
| | the same eye at the placed phase, worse bank (mV) | | 141.6 | 163.8 | 120.2 | lane bench, transistor lane |
| placement_error_even, placement_error_odd (own) | transistor eye's half-height centre less the placed sampling instant, even / odd (ps) | within 25 | 7.0 / 7.1 | 7.3 / 7.6 | 6.7 / 7.5 | lane bench, model placement on the transistor lane |
| eye_width | the same eye, width (UI) | at least 0.30 at slow | 0.680 | 0.664 | 0.714 | lane bench, transistor lane (bank not drawn yet) |
| energy, energy_stretch | energy per bit, all lane supplies and the bias (pJ/bit) | at most 7 at tt (stretch 5) | 2.92 | 2.43 | 3.57 | lane bench, transistor lane |
| model_agreement | model against transistors, worst eye height at each eye's best phase (%) | at most 20 | 0.14 | 0.28 | 2.59 | lane bench, model and transistor lane |
| model_agreement_placed (own) | the same at the placed phase (%) | at most 20 | 11.15 | 1.14 | 23.44 (missed, pending) | lane bench, model and transistor lane |
| | delay from clock pin to effective sampling instant, even / odd (ps) | | 102.3 / 102.6 | 141.4 / 141.7 | 75.8 / 79.6 | lane bench, one transient |
| | trim step that training used, from the lane's own decks (mV) | | 2.66 | 2.30 | 3.17 | lane bench |
| model_settle | words from the first INIT to RUN at THD -20 dB, retries included (CAL not counted) | at most 20,000 | 12883 | 11850 | 12884 | lane bench, fuspam_ctrl on the model |
| model_threshold_settle, model_cal_words (own) | last word at which a data code was more than one code from its RUN code, parks left out; CAL words | printed | 6211; 1572 | 5179; 1531 | 6213; 1531 | lane bench |
| model_ser | estimated SER at THD -20 dB, log10, worse of PRBS7 and every ISI pattern, at the placement -15 and +15 ps | at most -6 | -19.3 | -18.2 | -16.7 | lane bench, model |
| model_ser_even (own) | the same with evenly spaced thresholds (0 and +-2/3 of the tracked outer level) | printed | -8.7 | -7.1 | -7.7 | lane bench, model |
| model_ser_thd15 | estimated SER at THD -15 dB, log10 (stretch) | at most -6 | -4.5 (missed) | -5.2 (missed) | -3.9 (missed) | lane bench, model |
| model_thd, model_noise, model_jitter | THD, noise and jitter that the estimate used | -20 dB, 3 mV, 10 ps | -20, 3, 10 | -20, 3, 10 | -20, 3, 10 | model bench |
| | estimated SER at THD -20 dB, 6 mV on every data slicer in its harmful direction, log10 | | -13.0 | -12.1 | -11.1 | lane bench, model |
| | estimated SER at THD -20 dB, seven mismatch samples' offsets and DAC curves, log10 | | -20.4 | -19.2 | -14.4 | lane bench, model |
| | voltage budget left at THD -20 dB, worst side (mV) | | 16.6 | 20.9 | 7.0 | model bench |
| model_residual_isi, model_outer_level (own) | residual peak distortion (% of the main cursor) and outer level (mV) at slow | at most 10, at least 220 | | 8.5, 291.6 | | lane bench, model |
| slicer_offset | offset after trim, worst of 20 samples (mV) | at most 12 | 2.51 | 2.16 | 3.59 | slicer bench, front end in cal |
| slicer_offset_untrimmed | offset before trim, worst of 20 samples (mV) | printed | 35.7 | 37.2 | 36.3 | slicer bench, front end in cal |
| slicer_trim_low, slicer_trim_high (own) | trim range from code 32, worst of 20 samples (mV) | -55 and +55 | -80.8 / 78.2 | -70.0 / 67.6 | -94.5 / 91.3 | slicer bench |
| slicer_trim_wrong_way (own) | largest wrong-way step over all 64 trim codes, pins through 4 kohm (LSB) | at most 0.5 | 0 | 0 | 0 | slicer bench, nominal sweep |
| dac_monotonic | smallest step over +-300 mV, worst of 10 samples (mV) | at least 0 | 4.80 | 4.96 | 4.78 | dac bench, at the CTLE's common mode |
| dac_step | largest step over +-300 mV, worst of 10 samples (mV) | at most 8 | 6.15 | 6.45 | 6.03 | dac bench |
| dac_step_excursion (own) | largest excursion past the final threshold, one-LSB steps 31/32, 63/64, 95/96 from 4 kohm pins (LSB) | at most 1 | 0.47 | 0.40 | 0.71 | dac_step bench, nominal |
| dac_static_step_min, dac_static_step_max (own) | smallest and largest static step at nominal (mV) | at least 0, at most 8 | 5.56 / 5.60 | 5.81 / 6.04 | 5.33 / 5.50 | dac_step bench |
| dac_span_low, dac_span_high | lowest and highest threshold, worst of 10 samples (mV) | -300 and +300 | -339.8 / 337.9 | -362.8 / 360.1 | -330.7 / 327.7 | dac bench |
| return_loss | differential return loss, 10 MHz to 2 GHz (dB) | at most -12 | -20.0 | -18.4 | -20.1 | frontend bench |
| ctle_thd (own) | CTLE THD at the outer level, AC-coupled (dB) | at most -32 | -48.9 | -47.7 | -49.6 | frontend bench |
| ctle_thd_cm_low, ctle_thd_cm_high (own) | the same with a DC-coupled partner at 0.85 and 0.95 V (dB) | at most -30 | -49.4 / -48.8 | -48.1 / -46.3 | -49.6 / -49.6 | frontend bench |
| tail_margin, pair_margin (own) | CTLE tail and input pair Vds - Vdsat, AC-coupled (mV) | at least 0 | 168 / 170 | 80 / 113 | 252 / 215 | frontend bench |
| tail_margin_cm_low, pair_margin_cm_high (own) | tail at 0.85 V and pair at 0.95 V, the tighter ends (mV) | at least 0 | 93 / 158 | 45 / 60 | 139 / 248 | frontend bench |
| ctle_bias (own) | CTLE tail current, AC-coupled (mA) | at least 1.9 | 2.10 | 2.07 | 2.18 | frontend bench |
| cal_residual (own) | worst residual within 25 ps of each measured sampling instant, cal set, PRBS7 running, the lane's banks and DACs as load (mV) | at most 1 | 0.70 | 0.95 | 0.54 | frontend bench |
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
the model eye's width at half its height. The transistor eye's own half-height centre lies 6.7 to 7.6 ps from the
placed instant at every corner. At the placed phase the transistor eye carries the slicers' own sampling dip, so
it reads 141.6, 163.8 and 120.2 mV against 167.5, 177.0 and 151.9 mV at its best phase. The model, which has no
dip, agrees within 11.2 % at tt and 1.1 % at slow, and misses the 20 % row at fast (23.4 %, pending). What the
tracking buys: at THD -20 dB the model's error-rate estimate is 10^-19.3, 10^-18.2 and 10^-16.7 with the tracked
thresholds against 10^-8.7, 10^-7.1 and 10^-7.7 with evenly spaced ones (0 and +-2/3 of the tracked outer level).

The rows still open are listed in signoff/pending, which CI prints: the IBIS, AMI and flow rows, the parts not
built yet, what failed at the crossed corners and CI's time. Further notes are in doc/ (model, tracking, logic
bench, registers, lane cost, deserializer, threshold DAC, crossed corners) and doc/notes/ (design failures met,
with cause and fix). doc/design_review.rst holds the review of the plan, of the first lane and of the logic.

## Running

Two commands do all the set-up on a fresh machine (a Python venv with numpy, scipy, scikit-rf, matplotlib and
pytest, the xschem netlists, the channel, and the Verilator builds of the training harness and the logic bench):

| Command | What it does |
|---|---|
| `make lane` | the transistor lane at the typical corner, trained by the logic on the model, and its eye in doc/plots/eye_tt.png |
| `make test` | the pending list, then `signoff run` on every configuration in signoff/ with the measurement tests side by side, each bench's CPU and wall time, the tests' result and the verdicts |

A whole `bash .ci/run` on a clean clone of commit 18fbb7c (empty HOME, 8 cores) took 3,414 s (57 minutes): 3,134 s
of sign-off rows and 208 s of planted faults, with the measurement tests (11 minutes) beside the sign-off. Its lane
and model benches stopped early at the fast corner on a mismatch window since widened, so its 377 CPU minutes of rows
(lane 156, slicer 78, model 45, frontend 38, DAC 34, deserializer 20, dac_step 4) understate a whole run. The DAC
fault now reruns the short dac_step bench, which took the faults from 16 minutes to under four. The frontend bench
with the lane's banks and DACs as its load, the slicer bench's 64-code sweep and the lane's trim decks added CPU.
The previous check, of commit 609662f, took 3,752 s. The 30-minute aim is not met; doc/lane_cost.md records what
was tried.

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
by model/plot_eye.py from the typical lane run of the clean-clone check named above (transistor lane, schematic).
doc/plots/training_slow.png is drawn by model/plot_training.py from the harness trace of a model bench run at the
slow corner, THD -20 dB (doc/model.md names the run).

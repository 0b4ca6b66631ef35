# fuspam

fuspam is a PAM4 receiver slice for 2 GBd (4 Gb/s) on IHP SG13G2 1.2 V CMOS, from the pad to a parallel word. It is
meant for the ports of network switch and retimer chips. Its point is automatic threshold tracking. Four sign-sign LMS
loops track the four received levels through one shared error slicer, and each data threshold is set midway between
its two neighbouring levels, so the three eyes stay open when the front end compresses.

```
 bench driver     channel (own model)      fuspam lane (transistors, ngspice)                          logic (SystemVerilog)
 PAM4 PRBS7   -> package + board trace -> termination -> CTLE --+--> even bank: 3 data + 1 error StrongARM --+
 800 mVppd       coupled RLGC, -7 dB      2 x 50 ohm     2 mA    |    threshold pair, SC trim, SR latch        |
 80 ps edges     at 1 GHz                 rppd, 200 fF   cal     +--> odd bank: 3 data StrongARM + dummy ------+
                                                                        ^   ^                                 |
 ckp, ckn 1 GHz -> clock buffers ---------------------------------------+   7 threshold DACs (7-bit R-2R) <---+-- tracking core
 ibias 50 uA    -> CTLE tail mirror                                          |                                |
                                              per phase: encoder -> 1:4 demux -> word[15:0], err[3:0] on clk250
```

The leaf cells are xschem schematics in cells/. The levels above them (frontend, banks, deserializer, lane) are
hand-written SPICE in spice/. The tracking core is rtl/fuspam_track.sv. The model in model/ takes the block
simulations of each corner, and a Verilator harness in tb/ closes the tracking loops around it. The transistor lane
then runs with the codes that the tracking core found.

## Results

The lane and model figures below come from one `make test` run on a clean clone of this tree. The block figures
per corner come from `signoff sim signoff/fuspam.toml BENCH --corner CORNER` runs, and the worst of each row in that
`make test` run (build/signoff/fuspam/spec/table.md) is the same. Everything is simulated on the schematics, since no
layout exists yet.
Block figures are the worst of the mismatch samples that the row asks for. Rates from the model are estimates with
3 mV rms noise and 10 ps rms jitter. A short transistor run proves no low error rate: it counts symbols.

| Row | Figure | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|---|
| prbs_typical, prbs_corners | PRBS7 symbol errors | 0 | 0 | 0 | 0 | lane bench, transistor lane (schematic) |
| prbs_symbols | symbols compared after 48 lead-in symbols | at least 254 | 256 | 256 | 256 | lane bench, transistor lane (schematic) |
| eye_height | worst of the three eyes at the slicer inputs, height (mV) | at least 50 at slow | 150.8 | 173.9 | 140.3 | lane bench, transistor lane (schematic, bank not drawn yet) |
| eye_width | the same eye, width (UI) | at least 0.30 at slow | 0.624 | 0.740 | 0.740 | lane bench, transistor lane (schematic, bank not drawn yet) |
| energy, energy_stretch | energy per bit, all lane supplies and the bias (pJ/bit) | at most 7 at tt (stretch 5) | 3.29 | 2.86 | 3.96 | lane bench, transistor lane (schematic) |
| model_agreement | model against transistors, worst eye height (%) | at most 20 | 1.8 | 0.4 | 4.3 | lane bench, model and schematic |
| | delay from clock pin to effective sampling instant, even / odd (ps) | | 113.7 / 115.6 | 167.1 / 164.4 | 84.8 / 86.0 | lane bench, schematic |
| model_settle | words to settle at THD -20 dB | at most 20,000 | 4216 | 5972 | 2880 | model bench, model on schematic blocks |
| model_ser | estimated SER at THD -20 dB, log10 | at most -6 | -36.3 | -29.8 | -28.3 | model bench, model on schematic blocks |
| model_ser_thd15 | estimated SER at THD -15 dB, log10 (stretch) | at most -6 | -16.5 | -14.3 | -20.7 | model bench, model on schematic blocks |
| | estimated SER at THD -20 dB with 6 mV on every data slicer in its harmful direction, log10 | | -28.0 | -22.5 | -21.2 | model bench, model on schematic blocks |
| slicer_offset | offset after trim, worst of 20 samples (mV) | at most 12 | 1.46 | 1.46 | 1.66 | slicer bench, schematic |
| slicer_offset_untrimmed | offset before trim, worst of 20 samples (mV) | printed | 20.8 | 21.6 | 20.8 | slicer bench, schematic |
| dac_monotonic | smallest step over +-300 mV, worst of 10 samples (mV) | at least 0 | 5.63 | 5.08 | 6.19 | dac bench, schematic |
| dac_step | largest step over +-300 mV, worst of 10 samples (mV) | at most 8 | 6.48 | 5.95 | 7.08 | dac bench, schematic |
| dac_span_low, dac_span_high | lowest and highest threshold, worst of 10 samples (mV) | -300 and +300 | -372.9 / 369.4 | -345.2 / 342.5 | -405.2 / 400.2 | dac bench, schematic |
| return_loss | differential return loss, 10 MHz to 2 GHz (dB) | at most -12 | -21.5 | -19.6 | -21.4 | frontend bench, schematic |
| ctle_thd (own) | CTLE THD at the outer level (dB) | at most -30 | -32.6 | -30.5 | -33.5 | frontend bench, schematic |
| cal_residual (own) | residual at the sampling instants, cal set, PRBS7 running (mV) | at most 1 | 0.29 | 1.44 | 0.20 | frontend bench, schematic |
| deserializer_words (own) | wrong word bits over every code on both phases | 0 | 0 | 0 | 0 | deserializer bench, schematic |
| word_launch_min, word_launch_max (own) | word change after the falling edge of clk250 (ps) | 0 to 1000 | 252 to 304 | 367 to 439 | 179 to 214 | deserializer bench, schematic |

The rows still open, with their best figures, are listed in signoff/pending, which CI prints. Further notes are in
doc/ (model, tracking, deserializer, threshold DAC) and doc/notes/ (design failures met, with cause and fix).
doc/design_review.rst holds the review of the plan.

## Running

Two commands do all the set-up on a fresh machine (a Python venv with numpy, scipy, scikit-rf, matplotlib and
pytest, the xschem netlists, the channel and the Verilator harness):

| Command | What it does |
|---|---|
| `make lane` | the transistor lane at the typical corner, and its eye in doc/plots/eye_tt.png |
| `make test` | the measurement tests, then `signoff run` on every configuration in signoff/, the pending list and each bench's run time |

A whole `make test` took about 37 minutes on 8 cores, most of it the lane bench at its three corners, which start
first. `signoff` is a tool this project needs; it is installed on the machine and is not part of the tree. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list. The tools used where they are installed: ngspice 45, xschem, Verilator, the IHP SG13G2 kit under $PDK_ROOT.
.ci/run installs the Debian packages it needs and calls `make test`.

Longer runs are make targets whose results are recorded in doc/: `make dac100` (100 DAC mismatch samples at the fast
corner) and `make bathtub` (the slow-corner lane with its clock phase swept in 25 ps steps).

Plots: doc/plots/channel_loss.png is generated by `make doc/plots/channel_loss.png`. doc/plots/eye_tt.png is
generated by model/plot_eye.py, which `make lane` calls; the committed one was drawn from the typical lane run of the
clean-clone `make test` above (transistor lane, schematic).

# Crossed corners

The locked corners pair slow MOS with worst-case passives at 105 C and fast MOS with best-case passives at
-40 C. Real parts can also sit at the crossings that the specification's ranges allow, so each block's
shortest bench was run once, outside CI, at six more corners (benches/crossed.toml, `make crossed`):

| Corner | MOS | Supply (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ss_cold | ss | 1.14 | -40 | wcs |
| ff_hot_low | ff | 1.14 | 105 | bcs |
| tt_wcs | tt | 1.20 | 27 | wcs |
| tt_bcs | tt | 1.20 | 27 | bcs |
| ss_bcs | ss | 1.14 | 105 | bcs |
| ff_wcs | ff | 1.26 | -40 | wcs |

Each block's table, with the command that made it, is in doc/crossed/. The figures come from the
schematics (the logic's from RTL). The runs were made on a machine shared with other simulations, so
some stopped at their time-outs.

The slicer, DAC and model tables in doc/crossed/ were made on the trim of series capacitors and the 5 um DAC
ladder with its 0.94 pF filter, before both cells were redrawn, and have not been run again since. Only the
frontend bench at ss_cold has been run on the redrawn trim (below).

## What failed

- Slicer trim range: the own rows of at least 55 mV each side miss at ss_bcs on all five samples
  (-52.2 and +50.1 mV) and at ss_cold on one sample (+54.3 mV). The trimmed offset holds everywhere
  (2.73 mV worst). Listed in signoff/pending (crossed_slicer_trim_range).
- ss_cold operating point: the frontend bench (four loaded front ends) and the lane's static-transfer deck
  did not converge at ss, -40 C within their time-outs under signoff. A run by hand of the same frontend
  deck with KLU converged and met every row there. Listed (crossed_ss_cold_operating_point).
  With the trim redrawn as switched MOS capacitors and the lane's banks and DACs as the slicer load, the
  frontend bench at ss_cold under signoff, with neither KLU nor a shunt, still finds no first operating
  point: source stepping fails at about 8 % of the supplies, the run is voided and no row is judged
  (doc/notes/frontend-ss-cold-operating-point.md). Its later searches, which start from the failed one's
  node voltages, converge, and the transient printed a cal residual peak of 1.48 mV from 6 ns, which no
  row judges.
- Deserializer at ss_cold: after the deserializer was rebuilt from latches on window gates
  (doc/deserializer.md), its bench found no operating point at ss, -40 C (the transient operating point
  failed). The first design met every row there. Listed (crossed_ss_cold_deserializer).
- Model: the stretch estimate at THD -15 dB misses -6 at ff_hot_low (-5.5) and ss_bcs (-4.3); the residual
  peak distortion reaches 10.3 % at ss_bcs against the plan's 10 % at slow, leaving 1.9 mV of the THD -20 dB
  budget on its worst side. The row's estimate at THD -20 dB is met at every crossing that ran (-15.6 worst).

## What held

- Front end: every own row at ff_hot_low, tt_wcs, tt_bcs, ss_bcs and ff_wcs. The tightest margin is the
  input pair's at ff_hot_low with a DC-coupled partner at 0.95 V (26 mV).
- DAC: every row at every crossing, nominal runs only (the span is narrowest at ss_bcs, +-313 mV).
- Deserializer: the present design meets every row at ff_hot_low, tt_wcs, tt_bcs, ss_bcs and ff_wcs (word
  launch 149 to 296 ps after the falling edge of clk250, 0 word errors in 11 words at each), from a
  run of `signoff sim benches/crossed.toml deserializer` at the six crossings on the tree at commit 1470356. The first design's runs at tt_wcs and
  tt_bcs had timed out.
- Reset test and logic bench: the same figures at every crossing, since no corner bears on RTL.

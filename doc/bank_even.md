# Even bank layout

The even-phase slicer bank is the one block of fuspam that is drawn. layout/bank_even.tcl draws it in
Magic from the kit's device generators and writes build/gds/bank_even.gds (`make layout` also redraws
doc/plots/bank_even_layout.png). Its sign-off is signoff/bank_even.toml, of kind analog: zero DRC
errors in the kit's KLayout deck, an LVS match against the bank's netlist less its estimated wire
loads (build/lvs/bank_even.spice, made by the Makefile), and the bank bench on the capacitance
extraction. In signoff/fuspam.toml the bank has its layout key, so every lane, model and frontend
run simulates that extraction in place of the schematic, while the odd bank keeps its schematic.

![even bank](plots/bank_even_layout.png)

## Floorplan

- The four slicers (three data slicers and the error slicer) are columns in a row, each a StrongARM
  with its threshold pair, its two trim arrays and its SR latch. The columns abut and share their
  rails, supply tracks and array taps.
- Each column is drawn about its axis. The input quad (inp and thn on drain_p, thp and inn on
  drain_n) is a common centroid with dummies at its ends, and the cross-coupled pairs, precharge
  devices and trim arrays are mirror images, so drain_p and drain_n, outp and outn carry the same
  wire.
- Each trim group (one bit's capacitors, its inverter pair, a polarity inverter) is one device of
  the group's total width. The capacitors are single fingers in two rows facing each other across a
  short drain line beside the drain bar.
- The CTLE outputs come in on metal4 trunks under the row between vss shields, and the clock on
  metal5 above the upper shield. Every column takes equal stubs at the same place on its axis, and
  the trunks run 3 um past the end columns, so every slicer sees the same wire and neighbours.
- Every port and the slicers' decision nets (outp0 to outn3) are labelled on metal in the top cell.

The failures met while drawing it are in doc/notes/bank-*.md, with cause and fix.

## Sign-off and wiring

The clean-clone CI run of commit 3bfc842 signed the bank off (`signoff run signoff/bank_even.toml`, SIGNOFF
PASS): zero DRC errors, an LVS match (netgen: circuits match uniquely, 357 devices and 161 nets on both sides after parallel devices are merged, in the run of 43faf34), the planted missing via
(tests/faults/bank_via.patch) failing LVS, and the bank bench's row. The bank is 9,954 um² and its extraction
holds 432 MOS devices and 950 fF of wiring, 173 fF of it between vdd and vss.

Wiring of each slicer, from the extraction that run simulated (the same in all four):

| Net | Wiring (fF) | Schematic's estimate (fF) |
|---|---|---|
| drain_p, drain_n | 8.30, 8.32 | 8 |
| outp, outn | 5.38, 5.41 | 5.5 |
| tail | 9.59 | none |
| q (latch output) | 3.35 | 7.5 |
| inp, inn (whole bank) | 39.71, 38.39 | 6 (1.5 a slicer) |
| ck (whole bank) | 39.60 | 6 (1.5 a slicer) |
| ck to inp, ck to inn | 0.35, 0.60 | none |

The input and clock trunks carry about six times the schematic's estimate, because they run the whole
row, about 280 um. The schematic's drain and output estimates were taken from this drawing.

## Bank bench

The bank bench (benches/bank.sp) drives the four slicers from the front end in cal, as the slicer bench
drives one, and searches their trims side by side in one deck. It prints the worst offset before and after
trim and each slicer's decision time, from the clock pin's edge to the outputs half a supply apart with the
input 5 mV above the trimmed trip point.

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| offset after trim, worst of the four slicers and 10 samples (mV, at most 12) | 3.33 | | | CI run of 3bfc842, extracted |
| offset before trim, worst of the same (mV) | 36.7 | | | CI run of 3bfc842, extracted |
| decision time, extracted, nominal (ps) | 233 | 345 | 165 | `signoff sim signoff/bank_even.toml bank --samples 0` on 3bfc842 |
| decision time, LVS netlist without wire loads, nominal (ps) | 190 | 274 | 139 | the same with `--schematic` |

The row is held at the typical corner, with the samples that the specification asks for.

## In the lane

Every lane run puts the drawn even bank beside the schematic odd bank, which now carries the drawn drain and
output wiring as its wire loads, so one run compares them. The lane prints the bank's wiring capacitance as
bank_even_wiring_ff. From the clean-clone CI run of commit 3bfc842:

| Figure | tt | slow | fast |
|---|---|---|---|
| sampling delay from the clock pin, even (extracted) / odd (schematic) (ps) | 111.1 / 111.1 | 154.3 / 154.6 | 80.5 / 83.9 |
| worst eye at the placed phase, even / odd (mV) | 133.9 / 133.7 | 156.4 / 156.6 | 116.8 / 115.5 |
| placement error, even / odd (ps) | 7.4 / 7.3 | 7.6 / 7.5 | 6.3 / 5.6 |
| worst eye of the lane at its best phase, height (mV) and width (UI) | 154.2, 0.726 | 170.9, 0.700 | 136.0, 0.718 |
| PRBS7 symbol errors in 256 | 0 | 0 | 0 |

Against the clean-clone run of commit 1b4a4df, whose banks were both schematics with no wire load on the drain
nodes and 0.15/0.13 um trim units, both banks now sample 9 to 13 ps later (102.3, 141.4 and 75.8 ps for the even
bank then). The eye at slow, where the specification holds it with the extracted bank in place, is 170.9 mV and
0.700 UI against 177.0 mV and 0.664 UI then.

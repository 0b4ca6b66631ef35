# Threshold DAC

Each slicer gets its threshold from its own 7-bit DAC (cells/threshold_dac.sch). The DAC drives the strongarm's threshold pair, so the trip point is T = k·(thp − thn), with k near 1.

## Design

The cell contains two rppd R-2R ladders, one per output. The thp ladder takes the code and the thn ladder takes its complement, so thp rises and thn falls with the code and the common mode does not move with the code. Every 2R leg is switched to vdd or vss by a CMOS inverter. A small inverter per bit makes the complement for the thp switches. The LSB end of each ladder is terminated by a 2R leg through a dummy switch that is held low, so every leg sees the same switch.

A pull-up and a pull-down resistor at each output scale the ladder swing and lift the common mode. With G the conductance of each branch at the output:

- gain a = G_ladder / G_total = 0.305, so thp − thn = a·vdd·(2·code − 127)/128,
- common mode = vdd·(a·127/256 + G_up/G_total) = 0.708·vdd, while the slicer inputs sit at the CTLE's own output common mode of the corner,
- output resistance 1/G_total = 1.0 kΩ.

Code 64 sits half an LSB above zero, and code 0 is the most negative threshold. Both outputs carry a 25 µm × 25 µm cap_cmim (about 0.94 pF), so the output settles in about 1 ns per e-fold. A full-scale code change settles to 0.1 LSB in about 7 ns, which is within one 125 MHz word.

| Port | Direction | Description |
|---|---|---|
| code[6] .. code[0] | in | threshold code, CMOS levels, static in normal operation |
| thp | out | positive threshold output, rises with the code |
| thn | out | negative threshold output, falls with the code |
| vdd, vss | supply | 1.2 V supply, ground |

## Sizing

| Element | Size | Reason |
|---|---|---|
| Series unit R | rppd 5 µm × 62.9 µm, 3.28 kΩ | sets the 1 kΩ output resistance, and its area the matching |
| 2R leg | two units of 5 µm × 62.642 µm in series | drawn short by the switch resistance, see below |
| Pull-up | rppd 5 µm × 34.4 µm | gain and common mode |
| Pull-down | rppd 5 µm × 138.7 µm | gain and common mode |
| Leg switch | nmos 24 µm (ng 6), pmos 72 µm (ng 18), L 0.13 µm | about 28 Ω at tt, equal for both devices |
| Code buffer | nmos 1 µm, pmos 2 µm | the codes are static |
| Filter | cap_cmim 25 µm × 25 µm per output | holds the outputs against the strongarm's kickback |
| Wire loads | 9 fF on thp and thn (60 µm), 15 fF per code pin (100 µm) | estimated |

An R-2R ladder is very sensitive to the ratio of the legs to the series units. A leg error of 0.6 % gives 0.25 LSB of DNL at the MSB transition. The switch resistance is therefore taken out of the leg by drawing both leg units 0.26 µm short, and each leg is made of two units so that the rppd head resistance and its temperature coefficient appear in the same ratio as the body. What remains is the spread of the switch resistance over the corners, which moves the MSB step by −3.0 % of an LSB at slow and +1.6 % at fast.

Junction areas of the MOS devices are left at 0, so the kit model computes them from w and ng.

## Spread analysis

The ladder is referenced to vdd, so the LSB follows the supply. With a = 0.305 the LSB at the DAC output is 5.43 mV at slow (1.14 V), 5.72 mV at tt and 6.01 mV at fast (1.26 V).

Random DNL at the MSB comes from the unit resistors. The kit's mismatch model gives a relative sigma of about 0.09 % for one 5 µm × 62.9 µm unit (1.5 % of sheet resistance for 1 µm², falling with the square root of the area, and 0.01 µm of width). A Monte Carlo of the ladder equations with that sigma per unit gives 0.051 LSB of MSB DNL sigma for one ladder, and 0.073 LSB for the differential output of two independent ladders. The 3-sigma MSB DNL is then 0.22 LSB, within the 0.25 LSB of the design target.

The threshold pair gain k is the slicer's, taken at the CTLE's own output common mode of the corner. With the front end in place the dac bench finds k of 1.03 to 1.15 at slow, 0.92 to 1.04 at tt and 0.85 to 0.95 at fast over its 10 samples (both instances, each quarter of the codes). The earlier bench, which held the slicer inputs at 0.708·vdd, found 0.99 to 1.09 at slow and 1.05 to 1.18 at fast. At the CTLE's own common mode k falls at fast and rises at slow, as the design review expected (L4).

| Term | Slow | Fast |
|---|---|---|
| LSB at the DAC output | 5.43 mV | 6.01 mV |
| Pair gain k (bench) | 1.03 to 1.15 | 0.85 to 0.95 |
| Systematic MSB step | −3.0 % | +1.6 % |
| Random MSB DNL, 3 sigma | ±0.22 LSB | ±0.22 LSB |
| Largest step with every term at its worst | 7.4 mV | 7.0 mV |

With every term at its worst the largest step stays within the 8 mV row at both corners. The span is now smallest at fast, where k is lowest, and its worst code-127 threshold over the 10 samples is 331 mV, 31 mV above the row but 9 mV short of the ±340 mV design value (R10).

## Power

Each DAC draws 0.56 to 0.62 mA at tt (0.67 to 0.74 mW). A resistive network with 1 kΩ of output resistance at 0.71·vdd costs at least 0.3 mW per output, so the power and the output resistance cannot both be met with resistors alone. We kept the output resistance, because the slicer was designed against a 1 kΩ source and the energy row has room for the seven DACs (about 5 mW, 1.2 pJ/bit).

## Bench

benches/dac.sp holds two DAC instances, each driving the threshold pair of its own strongarm, whose outputs drive an sr_latch. Each strongarm is driven by its own copy of the lane's front end (spice/frontend.spice) with cal cleared, so its inputs sit at the CTLE's own output common mode of the corner, as in the lane (L4). The DACs stay vdd-referenced (M2). The codes come from bench sources through 1 kΩ, and the clock through 50 Ω with 40 ps edges. Mid trim (code 32) is applied through 1 kΩ.

- The pads are driven through 50 Ω a side around their own open-circuit voltages, which the deck reads first, so the termination's common mode is left where the slice puts it.
- A DC sweep over all 128 codes records thp − thn of both instances.
- A DC sweep of the pad drive records each front end's transfer to the slicer input, which is inverted onto a 10 mV grid.
- The trip point in (inp − inn) is bisected on the real strongarm at codes 64, 127, 0, 96 and 32, each search centred on the prediction from the points already found and ending within 1 mV. A search sets the pad drive for the input it wants and keeps the input measured in the run, so the bracket is always in measured slicer-input volts. A search that runs to the edge of its range is moved toward that side and run once more. Each transient reads the decision 300 ps after the first clock edge. The two instances are searched in the same transients.
- Between these codes the trip point is interpolated linearly in the measured DAC output, so the ladder's own DNL is kept. The slicer offset (the trip point at zero DAC output) is removed, because the trim and the trip code cancel it in the lane.
- Steps are counted between adjacent codes whose thresholds both lie within ±300 mV.

The bench prints step_min_mv, step_max_mv, threshold_low_mv (the higher of the two code-0 thresholds), threshold_high_mv (the lower of the two code-127 thresholds) and instance_difference_mv, the largest difference between the two instances' thresholds at one code (R7). The instance difference includes the difference in k between the two slicers, each at its own front end's common mode, but not their offsets. No figure is printed if a search still ends at the edge of its range after the second try, or if a gain lies outside 0.5 to 2.

benches/dac_curve.sp runs the same sweeps and search on one instance and writes dac_curve.txt for the lane. It also reads the front end's output in cal and prints slicer_offset_mv, the trip point at zero DAC output less that output, which is the slicer's offset in cal at trim code 32 as the slicer bench takes it. Run with a mismatch header at a fixed seed, it gives one slicer's offset and curve for the model.

tests/test_dac_measure.py runs the decks' own threshold and figure code on synthetic curves, and both whole decks on behavioural stand-in cells with a known pair gain and offset behind a front end of known gain.

## Results

Schematic, 10 fixed-seed mismatch samples per corner, run with `signoff sim signoff/fuspam.toml dac --corner CORNER`. Each value is the worst over the samples.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| step_min_mv | at least 0 | 5.03 | 5.18 | 5.01 |
| step_max_mv | at most 8 | 5.95 | 6.25 | 5.87 |
| threshold_low_mv | at most −300 | −339.2 | −360.5 | −330.2 |
| threshold_high_mv | at least 300 | 340.5 | 360.8 | 331.2 |
| instance_difference_mv | none | 32.7 | 31.8 | 30.0 |

A run took about 77 s of CPU at tt on the shared machine (load average near 30). The bench it replaced took about 12 s on an idle machine. The deck adds two front ends and a pad-drive sweep. We have not timed the two decks side by side.

doc/dac_fast_100.md was made by `make dac100` with the earlier bench, whose slicers were held at 0.708 vdd by ideal sources. It has not been run again with the front end in place.

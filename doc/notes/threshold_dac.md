# Threshold DAC

Each slicer gets its threshold from its own 7-bit DAC (cells/threshold_dac.sch). The DAC drives the strongarm's threshold pair, so the trip point is T = k·(thp − thn), with k near 1.

## Design

The cell contains two rppd R-2R ladders, one per output. The thp ladder takes the code and the thn ladder takes its complement, so thp rises and thn falls with the code and the common mode does not move with the code. Every 2R leg is switched to vdd or vss by a CMOS inverter. Each code pin drives one inverter, which switches the thp legs directly and the thn legs through a second inverter. The first inverter's p/n ratio is set so that a rising and a falling code bit reach the legs together, which is what keeps a carry monotonic (see the switch drive note). The LSB end of each ladder is terminated by a 2R leg through a dummy switch that is held low, so every leg sees the same switch.

A pull-up and a pull-down resistor at each output scale the ladder swing and lift the common mode. With G the conductance of each branch at the output:

- gain a = G_ladder / G_total = 0.305, so thp − thn = a·vdd·(2·code − 127)/128,
- common mode = vdd·(a·127/256 + G_up/G_total) = 0.708·vdd, while the slicer inputs sit at the CTLE's own output common mode of the corner,
- output resistance 1/G_total = 1.0 kΩ.

Code 64 sits half an LSB above zero, and code 0 is the most negative threshold. Both outputs carry a 65 µm × 65 µm cap_cmim (about 6.3 pF), so the output settles in about 6.4 ns per e-fold. A one-LSB step settles to 0.1 LSB in about 15 ns and a full-scale change in about 45 ns, within the 16 cycles for which the tracking core ignores votes after a move of the error DAC.

The logic rewrites live codes in RUN without blanking, so a code step must move the threshold monotonically. In an R-2R ladder each lower bit reaches the output later than the one above it, through the rppd's own capacitance, and at a carry (31/32, 63/64, 95/96) this gives a pulse towards the MSB side. The narrow rppd and the large filter hold it under 1 LSB (see the carry glitch note).

| Port | Direction | Description |
|---|---|---|
| code[6] .. code[0] | in | threshold code, CMOS levels from the logic's registers |
| thp | out | positive threshold output, rises with the code |
| thn | out | negative threshold output, falls with the code |
| vdd, vss | supply | 1.2 V supply, ground |

## Sizing

| Element | Size | Reason |
|---|---|---|
| Series unit R | rppd 4 µm × 50.295 µm, 3.28 kΩ | sets the 1 kΩ output resistance; the width trades matching against the carry glitch |
| 2R leg | two units of 4 µm × 50.09 µm in series | drawn short by the switch resistance, see below |
| Pull-up | rppd 4 µm × 27.48 µm | gain and common mode |
| Pull-down | rppd 4 µm × 110.97 µm | gain and common mode |
| Leg switch | nmos 24 µm (ng 6), pmos 72 µm (ng 18), L 0.13 µm | about 28 Ω at tt, equal for both devices |
| Code buffer | pmos 7.5 µm (ng 2), nmos 3 µm | drives the thp switches at a fanout of 9; the ratio puts rising and falling bits on the legs together |
| Complement buffer | pmos 18 µm (ng 6), nmos 6 µm (ng 2) | drives the thn switches at a fanout of 4 |
| Filter | cap_cmim 65 µm × 65 µm per output | holds the carry glitch under 1 LSB, and the outputs against the strongarm's kickback |
| Wire loads | 9 fF on thp and thn (60 µm), 15 fF per code pin (100 µm), 8 fF from each code buffer to both ladders (50 µm), 4 fF to the thn switches (25 µm) | estimated |

An R-2R ladder is very sensitive to the ratio of the legs to the series units. A leg error of 0.6 % gives 0.25 LSB of DNL at the MSB transition. The switch resistance is therefore taken out of the leg by drawing both leg units 0.2 µm short, and each leg is made of two units so that the rppd head resistance and its temperature coefficient appear in the same ratio as the body. What remains is the spread of the switch resistance over the corners, which moved the MSB step of the 5 µm ladder by −3.0 % of an LSB at slow and +1.6 % at fast. The 4 µm ladder keeps every resistance and the switches, so we expect the same terms, and have not measured them apart.

Junction areas of the MOS devices are left at 0, so the kit model computes them from w and ng.

## Spread analysis

The ladder is referenced to vdd, so the LSB follows the supply. With a = 0.305 the LSB at the DAC output is 5.43 mV at slow (1.14 V), 5.72 mV at tt and 6.01 mV at fast (1.26 V).

Random DNL at the MSB comes from the unit resistors. The kit's mismatch model gives a relative sigma of about 0.09 % for one 5 µm × 62.9 µm unit (1.5 % of sheet resistance for 1 µm², falling with the square root of the area, and 0.01 µm of width). A Monte Carlo of the ladder equations with that sigma per unit gave 0.051 LSB of MSB DNL sigma for one ladder, and 0.073 LSB for the differential output of two independent ladders. The 4 µm units have 0.64 of that area at the same resistance, so the sigma scales to 0.091 LSB and the 3-sigma MSB DNL to 0.27 LSB. This is above the 0.25 LSB of the first design target, which we gave up for the carry glitch.

The threshold pair gain k is the slicer's, taken at the CTLE's own output common mode of the corner. With the front end in place the dac bench finds k of 1.03 to 1.15 at slow, 0.92 to 1.04 at tt and 0.85 to 0.95 at fast over its 10 samples (both instances, each quarter of the codes). The earlier bench, which held the slicer inputs at 0.708·vdd, found 0.99 to 1.09 at slow and 1.05 to 1.18 at fast. At the CTLE's own common mode k falls at fast and rises at slow, as the design review expected (L4).

| Term | Slow | Fast |
|---|---|---|
| LSB at the DAC output | 5.43 mV | 6.01 mV |
| Pair gain k (bench) | 1.03 to 1.15 | 0.85 to 0.95 |
| Systematic MSB step | −3.0 % | +1.6 % |
| Random MSB DNL, 3 sigma | ±0.27 LSB | ±0.27 LSB |
| Largest step with every term at its worst | 7.7 mV | 7.3 mV |

With every term at its worst the largest step stays within the 8 mV row at both corners. The span is now smallest at fast, where k is lowest, and its worst code-127 threshold over the 10 samples was 331 mV on the 5 µm ladder and is 333 mV on the 4 µm ladder, 33 mV above the row but 7 mV short of the ±340 mV design value (R10).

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

benches/dac_step.sp holds one DAC on its own strongarm and front end, set up as in dac_curve.sp, with no mismatch samples. Its codes come from bench sources through 4 kΩ with 50 ps edges, as from the logic's register outputs.

- The static thresholds are found as in the dac bench (code sweep, pad-drive transfer, five trip points) and give the smallest and largest step over ±300 mV at nominal, static_step_min_mv and static_step_max_mv. A planted fault in the ladder shows here in seconds, where the dac bench needs its mismatch samples.
- The LSB is the threshold span from code 0 to code 127 over 127.
- Six code steps (31/32, 63/64 and 95/96, both ways) are run as 25 ns transients from the operating point at the old code, with the slicer's clock held low so that its kickback does not ride on the threshold. The threshold is the DAC's differential output times the pair gain of its quarter of the codes.
- excursion_lsb is the largest distance of the threshold outside the span from its old to its new static value, in LSB, so an overshoot past the new value and a move the wrong way both count. No figure is printed unless every step ends within 0.1 LSB of its new value.

tests/test_dac_measure.py runs the decks' own threshold and figure code on synthetic curves, and both whole decks on behavioural stand-in cells with a known pair gain and offset behind a front end of known gain.

## Results

All figures are from the schematic. The dac bench was run with `signoff sim signoff/fuspam.toml dac --corner CORNER --samples 10` (10 fixed-seed mismatch samples, each value the worst over them). The runs are of the 4 µm ladder with the new switch drive.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| step_min_mv | at least 0 | 5.10 | 5.25 | 5.10 |
| step_max_mv | at most 8 | 6.02 | 6.29 | 5.97 |
| threshold_low_mv | at most −300 | −345.5 | −365.1 | −338.1 |
| threshold_high_mv | at least 300 | 341.6 | 362.4 | 332.9 |
| instance_difference_mv | none | 22.7 | 23.7 | 18.9 |

For the 10 samples the runs took 714 s of CPU at tt, 818 s at slow and 824 s at fast on the shared machine.

The dac_step bench was run with `signoff sim signoff/fuspam.toml dac_step --corner CORNER`, at nominal:

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| excursion_lsb | at most 1 | 0.47 | 0.40 | 0.71 |
| static_step_min_mv | at least 0 | 5.52 | 5.73 | 5.35 |
| static_step_max_mv | at most 8 | 5.56 | 5.95 | 5.53 |
| LSB at the slicer input (mV) | | 5.54 | 5.88 | 5.40 |
| CPU time (s) | | 75 | 84 | 83 |

The worst excursion is at the 63/64 carry at every corner, and 31/32 and 95/96 stay under 0.001 LSB. The 5 µm ladder with the old switch drive printed excursion_lsb = 7.78 at tt on the same bench.

The planted DAC fault (the thp ladder's bit-5 leg drawn as R) was applied to a copy of the tree and run on the dac_step bench at tt. It printed static_step_min_mv = −31.0 and static_step_max_mv = 75.5, and no excursion, because the 31/32 and 95/96 steps had not settled to 0.1 LSB after 25 ns. It took 52 s of CPU.

doc/dac_fast_100.md was made by `make dac100` with the earlier bench, whose slicers were held at 0.708 vdd by ideal sources. It has not been run again with the front end in place.

# Threshold DAC

Each slicer gets its threshold from its own 7-bit DAC (cells/threshold_dac.sch). The DAC drives the strongarm's threshold pair, so the trip point is T = k·(thp − thn), with k near 1.

## Design

The cell contains two rppd R-2R ladders, one per output. The thp ladder takes the code and the thn ladder takes its complement, so thp rises and thn falls with the code and the common mode does not move with the code. Every 2R leg is switched to vdd or vss by a CMOS inverter. A small inverter per bit makes the complement for the thp switches. The LSB end of each ladder is terminated by a 2R leg through a dummy switch that is held low, so every leg sees the same switch.

A pull-up and a pull-down resistor at each output scale the ladder swing and lift the common mode. With G the conductance of each branch at the output:

- gain a = G_ladder / G_total = 0.305, so thp − thn = a·vdd·(2·code − 127)/128,
- common mode = vdd·(a·127/256 + G_up/G_total) = 0.708·vdd, which follows the slicer input common mode (0.70·vdd),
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

The threshold pair gain k is the slicer's. Through the real strongarm the dac bench finds k of 0.99 to 1.09 at slow, 1.01 to 1.13 at tt and 1.05 to 1.18 at fast over 10 samples, and up to 1.21 at fast over 100 samples. The largest values are found at the ends of the range.

| Term | Slow | Fast |
|---|---|---|
| LSB at the DAC output | 5.43 mV | 6.01 mV |
| Pair gain k (bench) | 0.99 to 1.09 | 1.03 to 1.21 |
| Systematic MSB step | −3.0 % | +1.6 % |
| Random MSB DNL, 3 sigma | ±0.22 LSB | ±0.22 LSB |
| Largest step with every term at its worst | | 9.0 mV |

The worst-case sum for the largest step exceeds the 8 mV row, but it adds the largest k, which is found at the ends of the range, to the MSB DNL at mid code. Over 100 mismatch samples the largest step at fast is 7.33 mV. A k much above 1.2 at fast would use up the margin. At slow the span is set by the supply and by k near 1, and it stays above ±340 mV.

## Power

Each DAC draws 0.56 to 0.62 mA at tt (0.67 to 0.74 mW). A resistive network with 1 kΩ of output resistance at 0.71·vdd costs at least 0.3 mW per output, so the power and the output resistance cannot both be met with resistors alone. We kept the output resistance, because the slicer was designed against a 1 kΩ source and the energy row has room for the seven DACs (about 5 mW, 1.2 pJ/bit).

## Bench

benches/dac.sp holds two DAC instances, each driving the threshold pair of its own strongarm, whose outputs drive an sr_latch. The codes come from bench sources through 1 kΩ, the slicer inputs through 350 Ω at 0.708·vdd, and the clock through 50 Ω with 40 ps edges. Mid trim (code 32) is applied through 1 kΩ.

- A DC sweep over all 128 codes records thp − thn of both instances.
- The trip point in (inp − inn) is bisected on the real strongarm at codes 64, 127, 0, 96 and 32, each search centred on the prediction from the points already found and ending within 1 mV. A search that runs to the edge of its range is moved toward that side and run once more. Each transient reads the decision 300 ps after the first clock edge. The two instances are searched in the same transients.
- Between these codes the trip point is interpolated linearly in the measured DAC output, so the ladder's own DNL is kept. The slicer offset (the trip point at zero DAC output) is removed, because the trim and the trip code cancel it in the lane.
- Steps are counted between adjacent codes whose thresholds both lie within ±300 mV.

The bench prints step_min_mv, step_max_mv, threshold_low_mv (the higher of the two code-0 thresholds), threshold_high_mv (the lower of the two code-127 thresholds) and instance_difference_mv. The instance difference includes the difference in k between the two slicers, but not their offsets. No figure is printed if a search still ends at the edge of its range after the second try, or if a gain lies outside 0.5 to 2. benches/dac_curve.sp runs the same sweep and search on one instance and writes dac_curve.txt for the lane.

tests/test_dac_measure.py runs the decks' own threshold and figure code on synthetic curves, and both whole decks on behavioural stand-in cells with a known pair gain and offset.

## Results

Schematic, 10 fixed-seed mismatch samples per corner, run with `signoff sim signoff/fuspam.toml dac --corner CORNER --samples 10`. Each value is the worst over the samples.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| step_min_mv | at least 0 | 5.63 | 5.08 | 6.19 |
| step_max_mv | at most 8 | 6.48 | 5.95 | 7.08 |
| threshold_low_mv | at most −300 | −372.9 | −345.2 | −405.2 |
| threshold_high_mv | at least 300 | 369.4 | 342.5 | 400.2 |
| instance_difference_mv | none | 31.8 | 28.5 | 35.1 |

The instance difference is mostly the difference in k between the two slicers, which grows toward the ends of the range.

A run takes about 12 s of CPU. The fast corner with 100 samples is recorded in doc/dac_fast_100.md by `make dac100`, and every sample meets the rows there (largest step 7.33 mV, span −394 mV to +397 mV).

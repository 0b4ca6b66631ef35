# DAC: threshold glitch at the carries from the ladder itself

A one-LSB step from code 63 to 64, with the codes driven from 4 kΩ with 50 ps edges, swung the threshold 7.8 LSB past its final value (44 mV at the slicer input) for about 3 ns at tt. The steps 31/32 and 95/96 went 2.2 to 3.3 LSB past. The dac_step bench at tt printed excursion_lsb = 7.78 on the 5 µm ladder.

We first took the cause to be the switch drive, since the thp legs switched 0.9 ns after the thn legs. Driving the ladders' legs with ideal 20 ps steps, all at the same instant, still gave 6.6 LSB at 63/64 and 2.9 LSB at 31/32 (ladder alone, no switches). The cause is the ladder itself. Each rppd unit carries about 32 fF to the substrate, so every node of the ladder adds about 0.12 ns of delay, and each lower bit reaches the output later than the one above it (AC first moments from leg to thp: 1.12 ns for bit 6, 1.25 ns for bit 5, and so on to 1.83 ns for bit 0). At a carry the MSB side arrives first and the lower bits follow, which is a pulse of about 64 LSB times their mean delay, and the 1 ns output filter passed a large part of it.

Widening the upper legs to equalize the delays does not work: every extra femtofarad also loads the ladder nodes, and the solution needed a 53 µm wide bit-6 leg. What works is less capacitance per ohm in the ladder and a slower output pole. The rppd capacitance grows with the square of the width at a fixed resistance, and the glitch falls faster than the pole's time constant grows, because the step itself is still rising when the pulse arrives. With ideal leg steps (worst of 63/64 and 31/32, LSB):

| Width, filter | tt | slow | fast | Output pole |
|---|---|---|---|---|
| 5 µm, 25 µm cap (before) | 6.62 | | | 1.0 ns |
| 2.5 µm, 40 µm cap | 0.38 | 0.27 | 0.51 | 2.4 ns |
| 4 µm, 60 µm cap | 0.37 | 0.25 | 0.52 | 5.4 ns |
| 4 µm, 65 µm cap | 0.20 | 0.11 | 0.32 | 6.4 ns |

The fix is 4 µm wide units with a 65 µm × 65 µm cap_cmim on each output (about 6.3 pF). We kept 4 µm rather than 2.5 µm because the random MSB DNL grows as the width falls (0.27 LSB at 3 sigma at 4 µm, 0.44 LSB at 2.5 µm), and 0.44 LSB would let the largest step pass 8 mV at slow. The lengths were set so that every unit keeps its resistance at tt (leg units 50.09 µm, series units 50.295 µm, pull-up 27.48 µm, pull-down 110.97 µm), and the ratio of leg to series unit stays within 0.001 % of the old one at the slow and fast corners.

A one-LSB step now settles to 0.1 LSB in about 15 ns, and a full-scale change in about 45 ns, within the 16 cycles for which the tracking core ignores votes after a move of the error DAC.

With the final switch drive the dac_step bench prints excursion_lsb = 0.47 at tt, 0.40 at slow and 0.71 at fast (schematic, no mismatch), with static steps of 5.35 to 5.95 mV.

# cal_residual: attempts

The row holds the differential residual at the slicer inputs to 1 mV at the sampling instants, with `cal` set and PRBS7 running through the channel. The first cut gave 1.44 mV at slow. Resizing the CTLE for headroom raised it to 2.73 mV (frontend bench, slow, schematic), because the wider input pair rectified the data through its floating sources.

To tell the parts apart we ran the bench's PRBS copy on its own in a scratch deck at slow, once with the driver held still. With the driver held the residual at the sampling instants was 0.55 to 0.72 mV and alternated with the clock phase, which is the kickback of the bank entering precharge. Data running added up to about 0.6 mV more, which we take to be kickback that follows the slicers' decisions once they depend on the residual.

| Attempt | Change | Result at slow |
|---|---|---|
| 1 | M21 and M22 (2 µm PMOS) hold the input pair's sources at vdd in cal | 1.32 mV (frontend bench) |
| 2 | M21 and M22 widened to 8 µm, to hold the sources harder against the gate coupling | 1.33 mV in the scratch deck, the same as attempt 1 there, so the sources were no longer the path. Reverted. |
| 3 | M25, a 16 µm PMOS across the outputs in cal (300 to 400 Ω), which halves the differential impedance that the kickback sees | 0.74 mV (frontend bench) |

In the scratch deck attempt 3 gave 0.76 mV (0.86 mV with an 8 µm switch). The input pair is off in cal, so the switch carries no data. It leaves the outputs' common mode alone and lowers the gain from the cal pair's offset to the slicers, which only helps the trim. In normal operation the switch is off and its junction capacitance moved the main cursor and the first two post-cursors by less than 1 mV at slow, tt and fast.

With attempt 3 the bench printed 0.74 mV at slow, 0.10 mV at tt and 0.07 mV at fast (build/frontend-final2 and build/frontend-final, schematic), so the row is met. At the crossed corners the worst was 0.71 mV (ss_bcs).

## Read at the sampling instant

The bench first read the residual at the 50 % point of each clock edge. The slicers take their sample later than that, and the kickback of the bank that has just fired is largest in between, so the bench now measures the slicers' sampling delay itself (a step through a fifth front end, its position bisected on a slicer clocked by ck) and takes the worst residual within 25 ps of every sampling instant from 6 ns on. At the same time the slicer load became the lane's: both banks with their SR latches behind the 26 Ω route, each slicer on its own threshold DAC at mid code, where the first bench had eight bare strongarms on an ideal 0.85 V through 1 kΩ.

| Corner | Sampling delay (ps) | At the clock's 50 % point, first bench (mV) | Within 25 ps of the sampling instant (mV) | Peak from 6 ns (mV) |
|---|---|---|---|---|
| tt | 52.3 | 0.10 | 0.90 | 1.06 |
| slow | 80.3 | 0.74 to 0.78 | 0.91 | 0.97 |
| fast | 37.2 | 0.07 | 0.86 | 1.21 |

The new figures come from `signoff sim signoff/fuspam.toml frontend --corner CORNER -j 1` on the schematic (build/fe-final-tt, build/fe-new-slow, build/fe-new-fast, on the trim drawn with series capacitors). The row is met at the three corners, with 9 % left at slow.

Most of what is left is kickback of the even bank. Within the window after each rising edge of ck the residual reaches 0.46 to 0.92 mV, always negative at tt and slow, with its trough 30 to 40 ps after the clock's 50 % point, and the data through the muted CTLE moves it by a few tenths of a millivolt from edge to edge. Within the window after the edges of ckb it stays between 0.25 and 0.48 mV, because the odd bank's larger swing comes about 100 ps after its edge.

With the trim redrawn as switched MOS capacitors, the bench at slow (build/fe-trim-slow, schematic) measured a sampling delay of 52.0 ps and a residual of 0.95 mV within the window, so the row is still met there, with 5 % left. tt and fast were not run again on the new trim.

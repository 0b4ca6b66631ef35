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

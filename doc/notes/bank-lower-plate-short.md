# Bank: lower trim plates shorted at their rise columns

After the trim capacitors were split into two rows across the drain line, LVS found 5 capacitor gates on each drain net instead of 7, and 16 nets fewer in the layout than in the schematic.

- Cause: the plates of the lower row leave under the array in metal3 and rise past its end in metal3. The plate nearest the axis took the farthest rise column, so its run under the array crossed the other two rise columns, and the three drive nets of the lower row were shorted in metal3.
- Fix: the highest run takes the nearest rise column and the lowest run the farthest, so no run crosses another plate's column. LVS then matched.

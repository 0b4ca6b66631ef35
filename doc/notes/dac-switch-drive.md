# DAC: legs of the two ladders switched 0.8 ns apart

The thn legs were switched straight from the code pins, whose 4 kΩ source then drove two 96 µm switch gates, and the thp legs through a 2 µm/1 µm inverter per bit into the same gates. At tt the code pins crossed mid-supply about 0.4 ns after the source, the thn legs switched 0.5 to 0.6 ns after it and the thp legs 1.4 ns after it. Within the thn ladder a rising bit and a falling bit switched up to 140 ps apart.

What matters at a carry is not the delay between the ladders but, in each ladder, the time between the legs that rise and the legs that fall. If the falling legs lead at 63/64, that ladder passes through code 0 on its way, and both ladders' skews add in thp − thn. A delay between the two ladders only spreads the step over two half-steps.

Each pin now drives a 7.5 µm/3 µm inverter, which switches the thp legs directly, and an 18 µm/6 µm inverter after it switches the thn legs. The first inverter's p/n ratio was set on the 63/64 step, as the time of the rising legs less that of the falling legs, summed over both ladders:

| Code buffer p/n (µm) | Skew at tt | slow | fast |
|---|---|---|---|
| 7/3 | −23 ps | −32 ps | 2 ps |
| 7.5/3 | 0.5 ps | −3 ps | 21 ps |
| 8/3 | 22 ps | 23 ps | 38 ps |

These come from a hand deck of one DAC on the strongarm and front end with the pads open. The dac_step bench gives 0.47 and 0.47 LSB for 63 to 64 and 64 to 63 at tt, and 0.49 and 0.71 LSB at fast, where the 21 ps of skew shows.

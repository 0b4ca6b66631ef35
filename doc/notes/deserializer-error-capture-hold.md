# Deserializer: error bit captured with no hold margin

## Cause

The first capture windows mixed and3 gates on the other phase clock with nor3 gates on the same clock. An and3 window closes when its clock falls, through a nand3 and an inverter, about 100 ps later at the slow corner. The error bit has no encoder in front of its capture latches, so with the slicer latch output 130 ps after ck_even it changed 5 ps before the and3 windows closed. The latch still read the right symbol, only because its own gate buffer gives it a negative hold time.

## Fix

Every capture window is now a nor3 of the phase clock whose rising edge ends it, with the counter bits or their inverses on the other two inputs. A nor3 output falls through one NMOS, 54 ps after the clock at the slow corner and 37 ps at fast. The error bit's capture hold margin is now 77 ps at slow and 95 ps at fast with the slicer output 130 ps after its clock, and 247 ps at slow with it 300 ps after. Two more inverters, and nor3 gates in place of the and3 gates, took 4 transistors off the count.

# Deserializer: too slow to simulate in the lane

## Cause

The first demux was all flops. Every bit had a 4-flop shift register, 4 hold flops reloaded through a mux2 every fourth cycle, and 4 output flops on the inverted clk250. The deserializer then held 62 dfrbp_1 and 20 mux2_1, about 2400 transistors. ngspice needed about 9 CPU seconds for every nanosecond at tt (about 37 ms per Newton iteration). The lane would have spent more time in the deserializer than in the rest of the slice.

## Fix

Two of the three ranks became latches. Their inputs are steady for several hundred picoseconds either side of every transparent phase, so each latch still changes only when it opens.

- The hold latches (dlhq_1) are open during the high phase of every fourth cycle of their own phase clock. The gate is a kit clock gate (lgcp_1) per phase in the divider, enabled by the load strobe.
- The output latches (dllrq_1) are open while clk250 is low, so the word still changes only at the falling edge of clk250.

The deserializer now holds 22 dfrbp_1, 21 dlhq_1, 20 dllrq_1 and 2 lgcp_1, about 1600 transistors. It simulates in about 6 CPU seconds a nanosecond, and the clock load fell by about 30 fF on the even phase and 20 fF on the odd phase.

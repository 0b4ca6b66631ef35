# Deserializer: too slow to simulate in the lane

## Cause

The first demux was all flops. Every bit had a 4-flop shift register, 4 hold flops reloaded through a mux2 every fourth cycle, and 4 output flops on the inverted clk250. The deserializer then held 62 dfrbp_1 and 20 mux2_1, about 2400 transistors, and ngspice needed about 9 CPU seconds for every nanosecond at tt.

Turning the hold and output ranks into latches brought it to 22 dfrbp_1, 21 dlhq_1, 20 dllrq_1 and 2 lgcp_1 (1,604 transistors). That was still about half of the lane's transistors. At the slow corner on a loaded machine the lane up to its latches took about 8 CPU seconds a nanosecond and the whole lane about 20, because ngspice evaluates every device at every Newton iteration whether it switches or not. Every symbol still passed through three storage elements, and the shift flops toggled on every clock edge.

## Fix

Each symbol is now taken once, into a latch of its slot, and the shift register is gone.

- Four capture latches per bit, each open during one half period in four, the half period after the symbol's own clock edge.
- Four output latches per bit, open during the word window, the one half period in which all the other capture latches of the word hold.
- The capture windows are nor3 gates of a phase clock and two bits of a Johnson counter built from four latches on alternate phases. The counter's latches stand in for the enable latch of a kit clock gate.

The deserializer now holds 44 dlhq_1 and 18 small gates, 886 transistors. Run side by side at the slow corner, the deserializer bench went from 553 to 345 CPU seconds, partly because its transient is also 13 % shorter. Over the same deck without the deserializer, its own cost fell from about 7 to about 4.5 CPU seconds a nanosecond.

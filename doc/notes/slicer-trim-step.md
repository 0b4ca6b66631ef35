# Slicer: trim step and trim bank operating point

The first trim bank hung one cmim per unit (about 2.15 fF, the kit minimum)
on each input-pair drain. The step came out near 5 mV, the drain nodes were
too slow to precharge through 1 um devices, and the decision time rose past
300 ps at typical.

A second bank made the LSBs from two and four cmim in series over minimum
switches. Each switch junction adds to the off-state capacitance in its own
proportion, so the weights were no longer binary (bit 0 about half its share,
and the step at 31 to 32 twice the LSB).

The bank was then made of one repeated cell, four minimum cmim in series over a
0.3 um NMOS switch, 2^i times for bit i. The weights are binary whatever the junctions
add, and with the switch off the string forms a divider with the switch
junction, which sets the step. drain_n carried a fixed copy of the bank at
code 32, so both nodes saw the same parasitics at mid code.

The string nodes had no DC path. In 1 of 20 mismatch samples the operating
point failed (singular matrix at series_n3_3). Every string node now has an
off minimum NMOS (gate and source at vss) as a bleeder, which is part of the
repeated cell and so keeps the weights binary. The step fell from 1.6 to 1.0 mV
with the bleeder junctions, and narrowing the switch from 1 um to 0.3 um
brought it back to 1.6 mV. The repeated cell and the bleeders were kept in the
complementary bank that replaced this one (slicer-trim-range.md). The bleeders
conduct too little at -40 C to hold the string nodes, and switched MOS
capacitors replaced the cmim cells (slicer-trim-floating-nodes.md).

# Slicer: trim range short at the top codes and off centre

The one-sided trim bank (a binary bank on drain_p, a fixed copy at code 32 on
drain_n) moved the trip point from -50 to +43 mV at tt and from -45 to +39 mV
at fast, relative to code 32. The range has to hold at least 55 mV on each
side at every corner, because in cal the slicers also see the cal pair's own
offset. The high side missed by 12 to 16 mV.

The cause is the shape of a one-sided bank. Each step adds capacitance to one
drain only, so the trip point bends over as the code rises (1.75 mV a step near
code 0, 1.3 mV near code 63 at tt). A larger unit would reach 55 mV at the top
only with 70 mV or more at the bottom.

We now drive the drain_n bank with the inverted code through six minimum
inverters inside the cell, and add one cell held on at drain_n and one held
off at drain_p. A step then moves one unit onto one node and one off the
other, the bend cancels to first order, and code 32 is balanced. Twice the
unit per step needed a weaker unit, so each cell is now five minimum cmim in
series over a 0.15 um switch, with a bleeder on each of its four inner nodes.

Nominal trip points in a separate deck, strongarm alone at 0.85 V common mode,
second decision of each run:

| Corner | Code 0 (mV) | Code 32 (mV) | Code 63 (mV) | Step 31 to 32 (mV) | Other steps (mV) |
|---|---|---|---|---|---|
| tt | -65.3 | 0.53 | 63.7 | 2.58 | 2.0 to 2.1 |
| slow | -64.7 | 0.53 | 63.1 | 2.93 | 2.0 to 2.2 |
| fast | -62.3 | 0.41 | 60.8 | 2.34 | 1.9 to 2.0 |

The step across the MSB is about 0.5 mV larger than the others. In trial banks
of four cmim over 0.3 um and 1 um switches it was 1.2 and 1.8 mV larger, so it
grows with the switch, but we did not find its cause. It adds about 0.5 mV to
the worst trimmed offset.

Ports are unchanged.

The complementary arrangement is kept in the switched MOS-capacitor trim that
later replaced the cmim cells (slicer-trim-floating-nodes.md): drain_n still
takes the opposite of drain_p's code, one unit is held on at drain_n and one
off at drain_p. The five-cmim cells, their bleeders and the six shared
inverters are gone.

# Bank: trim drive lines too close between groups

The first DRC run of the redrawn trim array gave M2.b (metal2 space 0.21 um) between neighbouring trim groups, and M3.d (metal3 area 0.144 um2) at one polarity inverter's output.

- Cause: each group's drive line ends 0.15 um past its plate via and the next one starts 0.15 um before its first contact, which left 0.18 um with the groups 0.8 um apart. The output of bit 2's polarity inverter rose in metal3 only from its drive line at 3.95 um to its track at 3.8 um, a 0.15 um piece.
- Fix: the groups were moved 0.85 um apart, and each output column ran 0.2 um past both its ends. In the array as now drawn, the polarity inverters reach the bit inverters in metal2 and those short columns are gone, and the inverters are 0.9 um apart.

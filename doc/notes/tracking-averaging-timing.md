# Tracking: averaging and quantile logic too slow for clk250

## What failed

The first RTL with block averages and quantile loops was mapped with Yosys onto the slow library (sg13g2_stdcell_slow_1p08V_125C, abc with a 3.8 ns target) and run through OpenROAD repair_design and repair_timing on the unplaced netlist, with a 4 ns clock, inputs and outputs at 0.5 ns, and the wire RC set by hand. The worst register path missed by 10.2 ns. It ran through the whole window check in one cycle (the spread of three midpoints, the drift, the largest of both and the pass decision). The next ones ran from the park index through its decode and the weight multiplication into the quantile code, and through the 23-bit block sums.

## Fix

- The window check is a chain of registered stages. Only the block shift is enabled, and the later stages are recomputed every cycle from registers that change only at a block end.
- The park decode, the weights, the weighted vote, the step decision, the start code and the offset arithmetic each have their own register.
- The block sums run a cycle behind the loops on registered copies of the sublevels and controls, and each adds into an 11-bit lower part whose carry reaches the upper part a cycle later.
- The start levels, the half-dwell end and the time-out are registered a cycle ahead. INIT lasts three cycles.

The same flow now gives a worst slack of −1.26 ns and a total of −152 ns at 4 ns. Of the 381 failing endpoints, 260 are reached from the state register, where the worst path goes through one NAND3 that decodes TRACK and drives the enables of several hundred registers with 1.9 ns of delay, because this run without placement leaves that net unbuffered. Most of the others start at the block sums' last-cycle flag (65) and the dwell half (24), which also fan out widely. The flow's repair after placement must buffer these nets, and registered one-hot state flags are the next fix if it does not. The cell area is 0.26 mm² against 0.066 mm² for the core before these features, in the same mapping. This is an estimate before placement, and the project flow must confirm it with the 5 % derate.

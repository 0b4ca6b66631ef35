# Logic paths too long for clk250 at the slow library

## What failed

The first PRBS7 checker added the wrong symbols of a cycle straight into its 32-bit saturating counters, in the same
cycle that found them. We mapped fuspam_ctrl with scripts/synth.tcl, with the tracking core replaced by a stand-in
that has its ports and no logic so that only the top's own paths were timed, and ran OpenSTA with the kit's slow
library (sg13g2_stdcell_slow_1p08V_125C) and a 3.8 ns clock, which is 4 ns less 5 %. The worst register path ran
from the checker's generator through the comparison, the error count and the 33-bit adder into the error counter,
and took 9.25 ns before any buffering.

## Fix

- The wrong symbols of a cycle are counted into a register, and the counters add one cycle later.
- Each counter adds in 16-bit halves. The carry out of the lower half is registered and added to the upper half in
  the next cycle, and saturation is decided on the upper half alone.
- The calibration's time-out compare is registered one cycle ahead of the time-out.

After OpenROAD repair_design and repair_timing on the unplaced netlist (wire RC set by hand, ideal clock, inputs
1 ns after the clock for the register port and 2 ns for word_in and err_in), the logic outside the tracking core
meets 3.8 ns at the slow library. The worst register-to-register slack was 0.34 ns and the worst input path, from
reg_addr through the read multiplexer, had 0.03 ns. These figures are an estimate before placement. The project
flow must confirm them with the real core in place.

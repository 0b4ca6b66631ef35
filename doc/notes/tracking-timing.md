# Tracking: 250 MHz paths too long at the slow library

## Cause

The first RTL computed everything in one cycle. The error votes were added, the selected level was stepped and clamped, and the new midpoints and DAC codes were derived from it. We mapped it with Yosys onto the kit's slow library (sg13g2_stdcell_slow_1p08V_125C) and ran OpenSTA with a 4 ns clock. The worst path took 9.9 ns. It ran from mirror_mode through the pattern filter, the vote sum, an 8-to-1 level mux, the clamp and back into the level register.

Note also that word_in and err_in are launched on the falling edge of clk250, so logic placed before the first register would have only half a cycle.

## Fix

We changed the following:

- word_in and err_in are registered before any logic.
- The filter counts, the loop step, the level sums and the midpoints each have their own register stage.
- Every sublevel has its own incrementer, so the step no longer passes through the level mux. The clamp is a comparison against limits derived from the registered trip codes.
- The trip codes, the clamp limits and the limits derived from dwell_words are registered, because they are register settings.

After OpenROAD repair_design and repair_timing on the unplaced netlist (wire RC set by hand, no clock tree), the block meets a 3.8 ns clock at the slow library, which is 4 ns less 5 %. It misses 3.6 ns by 0.2 ns. This is an estimate made before placement. The project flow must confirm it.

The extra stages add about 5 cycles to the loop. This is covered by the vote count in the limit cycle note and by the blanking at each dwell change.

The block averages and the quantile loops added later are covered in the averaging timing note.

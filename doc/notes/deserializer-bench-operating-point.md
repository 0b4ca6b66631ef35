# Deserializer testbench: no operating point with the strongarm load

## Cause

The first run of benches/deserializer.sp stopped before the transient. ngspice reported a singular matrix at nodes such as xslicer_even2.series_p4_2, and gmin and source stepping both failed. The strongarm's switched-capacitor trim is built from cap_cmim in series, so the nodes between two capacitors have no DC path. The slicer testbench meets the same warning.

## Fix

The deck sets `.option rshunt=1e12`, which puts 1 TΩ from every node to ground. At 1 GHz that is far below any current in the circuit, and the operating point converges by dynamic gmin stepping. The option can go once the trim network has a DC path of its own.

## After the MOS-capacitor trim

The strongarm's trim has had a DC path at every node since it became switched MOS capacitors (slicer-trim-floating-nodes.md), and the option has been removed. Without it, `signoff sim signoff/fuspam.toml deserializer --corner tt -j 1` found the operating point by gmin stepping and met every row: word_errors 0 over 11 words, all 8 codes on both phases, word launch 198.8 to 214.2 ps (schematic, 440 s of CPU). The other corners have not been run without the option.

# DAC: buffer chains stalled the operating point under KLU

Our first matched drive gave each bit a 2.35 µm/1 µm input inverter, a two-stage chain to the thp switches and a three-stage chain to the thn switches, tapered by 3 to 4. Its timing was good (a rise-to-fall skew within 13 ps at every corner), but at fast the dac_step bench failed: under KLU an operating point ran through dynamic gmin, true gmin and source stepping and then stopped with "Transient op failed, timestep too small". A hand deck of one DAC on the strongarm and front end (open-pad operating point, code sweep and two slicer transients) took 34 s at fast against 5 s with the old cell. The default solver found every point, in 9 s.

The cause is the depth of the chains, not the ladder: the old switch drive with the new ladder took 7.6 s, the new chains with the old ladder 36 s. The DAC on its own converges in half a second, so it is the whole netlist's gmin stepping under KLU that the extra inverting stages upset. The lane's decks and dac_curve.sp use KLU as well, so the cell itself had to change rather than the benches.

The drive is now one inverter per bit that switches the thp legs directly and a second one for the thn legs (see the switch drive note). The same hand deck takes 8.8 s at fast under KLU with no failed stepping, and the dac_step bench ran at fast with the dac bench's solver options.

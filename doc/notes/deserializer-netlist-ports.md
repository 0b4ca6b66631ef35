# Deserializer: ports lost in the netlist of a wide leaf

## Cause

We first drew the whole latch array as one demux leaf with 38 ports. xschem wraps a long .subckt line onto continuation lines that start with `*+`, and the netlist rule uncomments only the first line, so the netlist of the subcircuit held only its first 11 ports. The divider, with 13 ports of up to ten characters, was cut after vdd in the same way.

## Fix

The demux leaf is one bit of one phase (12 ports), instanced five times, and the divider's window ports have short names (even0 to odd3, word). Both .subckt lines fit on one line. A leaf whose port list runs past about 130 characters needs the netlist rule to join continuation lines first.

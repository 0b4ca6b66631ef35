# DAC: code bus on the subcircuit line

With one ipin labelled code[6:0], xschem wrote the top .subckt line as `code[6],code[5],...,code[0]`, which ngspice reads as a single node. The schematic now has seven single-bit pins, code[6] first, so the netlist carries code[6] to code[0] as separate ports in the order that the lane uses.

# Lane supply left open

The first lane runs drew only the 50 uA bias current, and every node inside the lane sat at 0 V.

- Cause: the lane has 120 ports, and its supply ports came last. ngspice read a node name past about the
  hundredth token of a subcircuit call as the parameter of the same name, so the node `vdd` inside the lane
  became `{vdd}`, a net of its own with nothing driving it. A small deck shows it with 100 ports and not with 90.
- Fix: the supply ports come first (`lane vdd vss padp padn ...`). Node names that are also parameters must
  stay early in long port lists.

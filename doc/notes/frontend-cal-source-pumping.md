# Front end: data pumped through the input pair in cal

After the input pair was widened to 80 µm, the frontend bench at slow printed a cal residual of 2.73 mV at the sampling instants (1.44 mV before). A run of the front end in cal with PRBS7 through the channel and plain 100 fF loads in place of the slicers showed 2 to 5 mV of residual, and the input pair's common source node climbing from 0.61 to 0.66 V as the data arrived.

In cal the tails are off and the sources of M1 and M2 float. Each rising input turned its transistor on long enough to charge the source node, and the degeneration capacitors passed the difference to the other side, so the pair worked as a rectifier with its output on the loads. The wider pair made this worse.

We added two small PMOS devices (M21, M22) that hold sp and sn at vdd while `cal` is set. The input pair then has no forward gate drive at all, and the residual without the slicers fell to ±0.5 mV. Outside cal the devices are off and add only their junction capacitance to the source nodes.

The cal pair got the same treatment in the other direction (M23, M24 hold sdp and sdn at vdd outside cal). Its floating source island had stopped the lane's static-transfer deck at its first operating point under KLU.

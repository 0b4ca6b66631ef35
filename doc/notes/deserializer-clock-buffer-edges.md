# Clock buffer: edges too slow at the first sizing

## Cause

The first clock buffer had a 1 µm / 2 µm first stage and a 6 µm / 12 µm last stage. Driving 130 fF from the 50 Ω, 40 ps clock source, it gave 10-90 % edges of 96 ps at tt, against under 60 ps at the slow corner. The load we had guessed was also low. Four strongarm clk pins take about 60 fF, the deserializer's flops and gates on one phase clock about 40 fF, and the wire 15 fF.

## Fix

We swept two-stage chains into 165 fF at tt, slow and fast by hand (ngspice, kit models). The chosen chain is 8 µm / 16 µm into 28 µm / 60 µm. Into 165 fF it gives 10-90 % edges of 36 to 38 ps at tt, 54 to 56 ps at slow and 25 to 27 ps at fast, with 56 to 102 ps from pin to output. A third and fourth stage would only add delay, because the 50 Ω source drives the 30 fF of the first stage in about 1.5 ps.

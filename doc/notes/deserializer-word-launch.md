# Deserializer: word launched too late after clk250

## Cause

In the first version of the one-capture design, clk250 was the inverse of second_next, the counter stage that is open while ck_odd is high. It fell just after the ck_odd edge of the newest odd symbol, half a period before the word window opened. At the slow corner the word followed clk250 by 780 to 993 ps, against 1000 ps at most. The window gate and the output latch together take about 0.7 ns from the ck_even edge at slow, not the 0.4 ns we had assumed from typical figures.

## Fix

clk250 is now the inverse of second, the stage that is open while ck_even is high, through an inv_2. It falls at the ck_even edge that opens the word window, so the word follows it by the window gate and output latch delays less the inverter's, 147 ps at fast to 304 ps at slow. The word now settles about 1.7 ns before the rising edge of clk250 at slow, and the latency from the oldest symbol to the word is one period shorter than with the shift register.

# Deserializer: little setup margin on the newest odd bits

## Cause

The newest odd symbol passes its capture latch and then the output latch within the word window. The odd3 window is a nor3, whose output rises through three series PMOS. With nor3_1 it opened 206 ps after ck_odd fell at the slow corner, and the capture latch output followed 300 ps later. word1 and word0 therefore reached their output latches only 172 ps before the word window closed, about the setup time that the kit's slow Liberty gives dlhq_1.

## Fix

odd3 is a nor3_2, which has the same six transistors at twice the width and opens the window sooner. The output latch setup margin at slow rose to 287 ps, and word1 and word0 now follow the other bits by at most 22 ps instead of 137 ps. The other capture windows stay nor3_1, because their opening only has to come before the window closes.

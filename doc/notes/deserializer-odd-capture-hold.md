# Deserializer: newest odd symbol lost at the slow corner

## Cause

The newest odd symbol of a word is captured in the same half period as the word window, so at first its capture latch shared the word window's and3_2. That gate drives twenty latch gates and 18 fF of wire, and at the slow corner its output fell about 200 ps after ck_even. The next odd symbol reached the encoder output 210 ps after ck_odd rose, so the capture latch closed just as it arrived. The deserializer bench read word0 wrong in 2 of 11 words at the slow corner.

## Fix

The newest odd symbol has its own window (odd3), a lightly loaded gate that closes about 30 to 60 ps after ck_odd rises, like the other odd windows. Its capture latch now keeps 168 ps (fast, early data) to 367 ps (slow, late data) of hold margin.

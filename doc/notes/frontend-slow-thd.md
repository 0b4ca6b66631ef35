# Front end: THD at the slow corner

With 350 Ω loads the CTLE met the THD target at tt (−32.1 dB) and fast (−33.7 dB) but gave −28.3 dB at the slow corner. There the output common mode was 0.74 V, and at the trough of the 1 GHz sine the drain of the input transistor fell low enough to put it into triode.

We lowered the loads to 310 Ω (R1 and R2, 4.5 µm long). The output common mode rises by about 40 mV at every corner, and the slow-corner THD moved to −30.5 dB in a THD-only run. The gain drops by about 1 dB, which the outer level can afford (see the bench figures).

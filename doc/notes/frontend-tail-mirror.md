# Front end: tail current short of 2 mA

The plain diode mirror gave 0.9 mA per tail instead of 1 mA (tt), and 1.88 mA from the supply in all. The diode M5 sat at about 0.5 V while the tails sat at the pair's source voltage, about 0.27 V, and the channel-length modulation of the 0.5 µm devices made up the difference.

We put a replica of the input transistor (M17, 1/20 of M1, gate on the input common mode) in series above the diode. It holds the diode's drain at the same voltage as the tails' drains, so the geometric ratio of 40 now holds to within a few percent at every corner.

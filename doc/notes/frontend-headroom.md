# Front end: no common mode kept the CTLE in saturation at slow

The first CTLE had 80 µm tails (m = 20 of 4 µm, 0.5 µm long) and a 40 µm input pair. At ss, 1.14 V and 105 C its tail had a Vdsat of about 0.255 V and needed a pad common mode above about 1.04 V, while the input pair left saturation above about 0.955 V. No input common mode served both, and at -40 C the tail had 89 mV of Vds against 177 mV of Vdsat at 0.9 V (L2, M1). The bench's THD was -30.46 dB at slow against a limit of -30 dB, with the sine set to about 500 mV at the CTLE output.

We made the tails four times wider (m = 80) and widened the diode M5 to m = 4, so each tail still carries 20 times the 50 µA bias. Vdsat at slow is now 0.175 V. The input pair went to 80 µm. Its lower Vgs lifts the tails' drains, while the pair's own limit, set by its drain voltage and threshold, hardly moves. The replica M17, the neutralising devices and the cal pair follow the new widths.

The frontend bench now prints the saturation margin (Vds - Vdsat) of both devices, worst over the last period of the outer-level sine, at the slice's own common mode and at both ends of the DC-coupled range (see the common-mode note). Own rows hold every margin at or above zero and the CTLE THD at or below -32 dB. With the sine now set to the lane's outer level (255 mV at the slicer input at slow) the THD is -47.7 dB at slow. The figures per corner are in the common-mode note and in the crossed-corner results.

# DAC: MSB step short by a quarter LSB

The first ladder had 2R legs of two units in series, switched by 16 µm and 48 µm inverters (about 42 Ω). Its step at the MSB transition (code 63 to 64) was 0.75 LSB at tt and 0.71 LSB at slow, with no mismatch.

The cause is the switch resistance, which made every leg about 0.6 % high. An R-2R ladder turns that into 0.25 LSB of DNL at the MSB. A trial with one shortened resistor per leg met tt, but left ±4 % of an LSB at slow and fast, because the rppd heads and their temperature coefficient then appear once in a leg and once in a unit.

The fix has two parts:

- the switches were widened to 24 µm and 72 µm (about 28 Ω),
- each leg stays two units in series, both drawn 0.26 µm short to take up the switch resistance.

The MSB step is now 1.00 LSB at tt, 0.97 LSB at slow and 1.02 LSB at fast. The rest is the corner spread of the switch resistance.

# Slicer: hysteresis from the SR latch load

With the NAND latch driven straight from the strongarm outputs, the nominal
trip point at code 32 read +12.7 mV and decisions alternated from cycle to
cycle with 5 mV of input. With plain capacitors in place of the latch the trip
point read 0.05 mV.

The cause is the NAND input capacitance, which depends on the stored state.
The input on the side that holds q has its NMOS channel formed, the other does
not, so the output that last fell sees more load and the slicer favours the
previous decision.

We buffer s and r with two inverters each inside sr_latch (0.6/0.3 um, then
1.2/0.6 um). The first inverter presents the same load to outp and outn
whatever q holds. Ports and polarity are unchanged. The nominal trip point at
code 32 is now below 0.15 mV.

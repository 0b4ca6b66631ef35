# Slicer: trim string nodes with no DC path

## What was seen

Each trim unit was five minimum cap_cmim in series over a switch, with an off 0.15/0.13 um NMOS from each of the four inner nodes to vss. Such a device conducts about 1e-10 S at ss, 105 C and 6e-15 S at ss, -40 C, so the inner nodes floated at the cold corner. The frontend bench's operating point failed at ss_cold under signoff, and the deserializer bench needed `.option rshunt=1e12` to find one at all. A slicer carried 640 capacitors, 128 switches and 512 tie-offs for its trim (counting m), which cost about 30 % of the lane's CPU time an iteration.

## Cause

A node between two capacitors has no DC path unless a device that conducts ties it down. An off MOS is not such a device at -40 C.

## Fix

Each bit on each side is now one switched MOS capacitor: a minimum sg13_lv_nmos (0.15/0.13 um, m = 2^i) with its gate on drain_p or drain_n and its source and drain on a driver of its own (bit i drawn as 2^(i-1) instances of m = 2 from bit 1 up, slicer-trim-unit-mismatch.md). The driver is a CMOS inverter with one minimum device pair a unit, so every unit sees the same RC. drain_p takes the inverted bit straight from the trim pin, and drain_n takes the bit through a minimum static inverter and its own scaled driver. A set bit turns its units on at drain_p and off at drain_n, so the trip point still rises with the code and the trim rows keep their sign. One unit held off at drain_p and one held on at drain_n keep code 32 balanced, as before. Every node of the cell is now a gate, a driven node or a node of the core, so each has a conducting DC path at every corner. The trim costs 102 device instances a slicer, 66 of them capacitors.

The driver is local because units that share the trim pin's driver pass their channel charge through the pin's 4 kohm while the slicer integrates. The nominal runs made when the plan was reviewed showed the step from code 31 to 32 going the wrong way by 22 to 36 mV that way. With a local driver per bit the nodes of bit 5 and bit 0 both move 8 mV at slow, code 63, while the slicer decides (a nominal deck of the slicer bench's circuit, run by hand).

The slicer bench now drives the trim pins through 4 kohm as the lane does, and sweeps all 64 codes once a corner (slicer-design.md).

| Corner | Mean step, threshold (mV) | Steps, least and most (LSB) | Largest wrong-way step (LSB) |
|---|---|---|---|
| tt | 2.67 | 0.97, 1.03 | 0 |
| slow | 2.03 | 0.97, 1.03 | 0 |
| fast | 3.39 | 0.97, 1.03 | 0 |

Nominal sweep of the slicer bench on the schematic, from `signoff sim signoff/fuspam.toml slicer --corner CORNER`, with bits drawn as instances of m = 2 (slicer-trim-unit-mismatch.md). The resolution of each trip point is 1/16 LSB.

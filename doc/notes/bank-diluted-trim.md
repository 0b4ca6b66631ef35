# Bank: trim diluted by the drawn drain lines

The first drawn bank was DRC clean and matched LVS, but it kept too little of the slicers' trim range. Its extraction (`signoff extract signoff/bank_even.toml`, capacitance only) gave each slicer's drain_p and drain_n 22.2 fF and 22.5 fF of wiring, about 16 fF of it in the trim arrays. The lane's trim decks at slow read a trim step of 0.89 mV on that extraction against 2.30 mV on the schematic, so the range from code 32 shrank from about ±70 mV to about ±28 mV, under the mismatch offsets of up to 36 mV that the bank bench meets, and the lane's trim check failed. The extracted bank also held 1,736 MOS instances against 524 in the schematic, and the bank bench took 346 CPU s a run on it against 98 s on the schematic.

- Cause: every unit of the schematic's trim was drawn as its own 0.15 um finger, in two tiers of about 30 um a side. Each finger brought its own gate contact, poly and contact metal onto the drain line, and the 63 fingers a side spread each drain line over about 36 um. The schematic has no wire load on the drain nodes, so in the drawn bank the trim capacitance is a smaller share of the drain node and each code step moves the offset less. Each finger also extracted as its own device.
- Fix: each schematic group (one bit's capacitors, one bit's inverter pair, a polarity inverter, the end capacitor) is one device of the group's total width, and netgen merges the parallel units into it. The capacitors are single fingers, 0.15 um to 4.8 um tall, in two rows facing each other across a 4.6 um drain line beside the drain bar. Their plates rise to metal4 tracks above the array, the lower row's after passing under it so that no plate crosses the drain line, and run out to the bit inverters (folded into 1.2 um fingers), which sit past the capacitors with the n side's polarity inverters.

## Attempts

1. One device a group, folded into fingers of at most 1.2 um, in one row under the inverters, with the polarity inverters past the array: drain_p 9.26 fF and drain_n 9.54 fF of wiring, because the separate devices and their gate stacks still spread the drain line over about 11.5 um.
2. Single-finger capacitors in two rows across a 4.6 um drain line, the ptap strip moved from 0.83 um to 3.6 um under the drain line: 7.96 fF and 8.23 fF. The lower plates crossed the drain line in metal2.
3. As 2, with the lower plates leaving under the array, and a 2.2 um metal1 stub on drain_p to match the core's extra load on drain_n (see the note on drain balance): 8.13 fF and 8.15 fF. This is the drawn bank.

## Results

Wiring from `signoff extract signoff/bank_even.toml` on the drawn bank, for each of the four slicers:

| Net | First drawing | Now |
|---|---|---|
| drain_p, drain_n | 22.2, 22.5 fF | 8.13, 8.15 fF |
| outp, outn | 5.40, 5.43 fF | 5.38, 5.41 fF |
| MOS instances, whole bank | 1,736 | 432 |
| Column width | 77.2 um | 70.6 um |
| Bank area | 10,881 um² | 9,954 um² |

A hand deck run through `signoff sim` drives the four slicers of the bank from ideal sources (inputs and thresholds at 0.85 V common mode, clock at 1 GHz through 50 Ω with 40 ps edges, codes through 4 kΩ). It is not part of the sign-off. Clock to q is read from the second and third clock edges, with the input stepping from +5 mV to -5 mV and back, at code 32:

| Corner | Netlist | q falling | q rising |
|---|---|---|---|
| tt | schematic | 316 ps | 269 ps |
| tt | extracted, now | 383 ps | 333 ps |
| slow | schematic | 446 ps | 381 ps |
| slow | extracted, now | 560 ps | 493 ps |
| slow | extracted, first drawing (the script before this redraw) | 625 ps | 482 ps |

The trip points at codes 0 and 63 come from the same hand deck at slow, with two slicers at each code and their threshold pairs set to +50 mV and -50 mV, under a staircase of 2.5 mV input steps. Each trip point is good to ±1.25 mV, the step to ±0.04 mV:

| Netlist | Trip at code 0 | Trip at code 63 | Step |
|---|---|---|---|
| schematic | -76.25 mV | +73.75 mV | 2.38 mV |
| extracted, now | -43.75 mV | +43.75 mV | 1.39 mV |

The schematic's trip points lie near the window's edge, so they were read in a second run with the thresholds up to 100 mV apart. The drawn bank now keeps 58 % of the schematic's trim step (the first drawing kept 39 % in the lane's trim decks), and about ±43 mV of range from code 32, above the mismatch offsets of up to 36 mV that the bank bench meets, with about 7 mV to spare. The remaining dilution is mostly the core's own share of the drain wiring, which this redraw leaves as it is: 6.22 fF on drain_p and 6.50 fF on drain_n, most of it to tail and vss, in a Magic extraction run by hand with signoff's settings on the bank with the trim arrays cut off at the drain bar. The lane's trim decks and the bank bench were not rerun on the new extraction for this note.

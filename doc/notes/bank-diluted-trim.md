# Bank: trim diluted by the drawn drain lines

The first drawn bank was DRC clean and matched LVS, but it kept too little of the slicers' trim range. Its extraction (`signoff extract signoff/bank_even.toml`, capacitance only) gave each slicer's drain_p and drain_n 22.2 fF and 22.5 fF of wiring, about 16 fF of it in the trim arrays. The lane's trim decks at slow read a trim step of 0.89 mV on that extraction against 2.30 mV on the schematic, so the range from code 32 shrank from about ±70 mV to about ±28 mV, under the mismatch offsets of up to 36 mV that the bank bench meets, and the lane's trim check failed. The extracted bank also held 1,736 MOS instances against 524 in the schematic, and the bank bench took 346 CPU s a run on it against 98 s on the schematic.

- Cause: every unit of the schematic's trim was drawn as its own 0.15 um finger, in two tiers of about 30 um a side. Each finger brought its own gate contact, poly and contact metal onto the drain line, and the 63 fingers a side spread each drain line over about 36 um. The schematic had no wire load on the drain nodes, so in the drawn bank the trim capacitance is a smaller share of the drain node and each code step moves the offset less. With minimum 0.15/0.13 um units the overlap and fringe are most of a unit's capacitance, so even short drain wiring dilutes the part that switches. Each finger also extracted as its own device.
- Fix: each schematic group (one bit's capacitors, one bit's inverter pair, a polarity inverter, the end capacitor) is one device of the group's total width, and netgen merges the parallel units into it. The capacitors are single fingers, 0.15 um to 4.8 um tall, in two rows facing each other across a 4.6 um drain line beside the drain bar. Their plates rise to metal4 tracks above the array, the lower row's after passing under it so that no plate crosses the drain line, and run out to the bit inverters (folded into 1.2 um fingers), which sit past the capacitors with the n side's polarity inverters. The capacitors and the balancing units are 0.20 um long, as the schematic now draws them, and the schematic carries the drawn drain and output wiring as its wire loads.

## Attempts

1. One device a group, folded into fingers of at most 1.2 um, in one row under the inverters, with the polarity inverters past the array: drain_p 9.26 fF and drain_n 9.54 fF of wiring, because the separate devices and their gate stacks still spread the drain line over about 11.5 um.
2. Single-finger capacitors in two rows across a 4.6 um drain line, the ptap strip moved from 0.83 um to 3.6 um under the drain line: 7.96 fF and 8.23 fF. The lower plates crossed the drain line in metal2.
3. As 2, with the lower plates leaving under the array, and a 2.2 um metal1 stub on drain_p to match the core's extra load on drain_n (see the note on drain balance): 8.13 fF and 8.15 fF. The trim step at slow was 58 % of the schematic's.
4. As 3, with every capacitor and balancing unit 0.20 um long instead of 0.13 um. The slots are 0.51 um apart instead of 0.6 um (the closest diffusion spacing), so the drain line stays 4.6 um long and the column keeps its width: 8.30 fF and 8.32 fF. The longer gates add about 0.1 fF to the plates and 0.06 fF to vss on each drain node. This is the drawn bank.

## Results

Wiring from `signoff extract signoff/bank_even.toml` on the drawn bank, for each of the four slicers:

| Net | First drawing | Attempt 3 (0.13 um units) | Now (0.20 um units) |
|---|---|---|---|
| drain_p, drain_n | 22.2, 22.5 fF | 8.13, 8.15 fF | 8.30, 8.32 fF |
| outp, outn | 5.40, 5.43 fF | 5.38, 5.41 fF | 5.38, 5.41 fF |
| MOS instances, whole bank | 1,736 | 432 | 432 |
| Column width | 77.2 um | 70.6 um | 70.6 um |
| Bank area | 10,881 um² | 9,954 um² | 9,954 um² |

A hand deck run through `signoff sim` drives the four slicers of the bank from ideal sources (inputs and thresholds at 0.85 V common mode, clock at 1 GHz through 50 Ω with 40 ps edges, codes through 4 kΩ). It is not part of the sign-off. In the rows marked "bare" the schematic was simulated as its LVS netlist, without any wire loads, as in the earlier schematic rows. The rows marked "with wire loads" use the schematic as it now stands, with 8 fF on each drain node and 5.5 fF on each output. Clock to q is read from the second and third clock edges, with the input stepping from +5 mV to -5 mV and back, at code 32:

| Corner | Netlist | q falling | q rising |
|---|---|---|---|
| tt | schematic, 0.13 um units, bare | 316 ps | 269 ps |
| tt | extracted, attempt 3 | 383 ps | 333 ps |
| tt | schematic, 0.20 um units, with wire loads | 388 ps | 336 ps |
| tt | extracted, now | 386 ps | 337 ps |
| slow | schematic, 0.13 um units, bare | 446 ps | 381 ps |
| slow | extracted, first drawing | 625 ps | 482 ps |
| slow | extracted, attempt 3 | 560 ps | 493 ps |
| slow | schematic, 0.20 um units, with wire loads | 564 ps | 490 ps |
| slow | extracted, now | 559 ps | 500 ps |

The trip points at codes 0 and 63 come from the same hand deck at slow, with two slicers at each code under a staircase of 2.5 mV input steps. For attempt 3 the threshold pairs were set to +50 mV and -50 mV. For the 0.20 um units they were set 50 mV and 100 mV apart, so that the two slicers at each code together see trip points from 25 mV to 125 mV. Each trip point is good to ±1.25 mV, the step to ±0.04 mV:

| Netlist | Trip at code 0 | Trip at code 63 | Step |
|---|---|---|---|
| schematic, 0.13 um units, bare | -76.25 mV | +73.75 mV | 2.38 mV |
| extracted, attempt 3 | -43.75 mV | +43.75 mV | 1.39 mV |
| schematic, 0.20 um units, bare | beyond -125 mV | beyond +125 mV | over 3.9 mV |
| schematic, 0.20 um units, with wire loads | -106.25 mV | +106.25 mV | 3.37 mV |
| extracted, now | -106.25 mV | +103.75 mV | 3.33 mV |

With 0.20 um units the drawn bank keeps 99 % of the schematic's trim step now that the schematic carries the drawn wiring, and 140 % of the step that the bare schematic had with 0.13 um units. The range from code 32 is about ±105 mV at slow, against the mismatch offsets of up to 36 mV that the bank bench met with the old units. The step is coarser, 3.3 mV a code at slow against 2.4 mV on the bare schematic with 0.13 um units. The bank bench's trim search keeps only codes that decide high at zero threshold, so it leaves up to one step of offset.

The bank bench on this extraction at slow (`signoff sim signoff/bank_even.toml bank --corner slow -j 2`, the row's 10 fixed-seed mismatch samples) met the trimmed offset row with 3.13 mV at worst against 12 mV. The offsets before trim reached 37.4 mV, and the codes found ran from 20 to 41. The same run at tt (`--corner tt`) met it with 3.33 mV at worst. The bench was not run at fast for this note, and neither were the lane's trim decks.

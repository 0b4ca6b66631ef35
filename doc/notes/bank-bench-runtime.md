# Bank: bench run time

The bank bench bisects the four slicers of the even bank side by side, so one transient decides all four. Its first version ran the slicer bench's offset passes unchanged: 7 transients at code 32, 6 for the trim codes, 6 at the codes found and 7 in the gain pass, 26 in all, plus three operating points. One nominal run on the schematic at tt took 130 CPU s, against the aim of about a minute.

Side by side bisection saves transients but not their cost. A profile with `rusage` after each analysis of the same deck showed a bank transient taking 3.3 s for its 163 time points and 0.5 s for its operating point, against about 1.2 s for a whole transient of the slicer bench. Nearly all of it is matrix load, that is device evaluation, and the bank carries four strongarms with their trim arrays and latches on top of the one front end.

We removed four transients without changing what is measured:

- The code 32 search starts at zero threshold, which is exactly the first trial of the trim code search. Its decision is kept for the top bit, so the trim search needs 5 transients.
- The trim search keeps only codes that decide high at zero threshold, so at a code found above 0 the trip threshold lies above zero. That search starts at zero and covers 6 mV in 5 steps, the same final step of 0.19 mV as the slicer bench's 6 steps over ±6 mV. A slicer left at code 0 gets no such start.
- The gain pass is centred on a threshold gain of 1.05 and covers 0.87 to 1.33 in 5 steps (0.75 mV in threshold). A gain outside that range is found by the second try that every pass has.

Nominal tt, `signoff sim` on a scratch configuration that lists the bank's LVS netlist (no layout):

| Version | Transients | CPU s | Offset before / after trim (mV) | Threshold gain |
|---|---|---|---|---|
| first | 26 | 130 | 0.421 / 0.101 | 1.0768 |
| now | 22 | 98 | 0.418 / 0.100 | 1.0708 |

Both runs found the same thresholds at the trip. Only the gain moved, by the coarser final step of the gain pass, which moves a 12 mV offset by less than 0.1 mV.

The mismatch runs on the same schematic (`signoff sim ... --schematic -j 2`, 10 samples a corner) took 104 CPU s a sample at tt, 119 s at slow and 120 s at fast, and no search needed its second try. This is about twice what a sample of the slicer bench costs, and we did not reach the minute. A shorter time step cap was not tried, because the slicer bench found that a 20 ps cap moves its trip points.

## On the extracted netlist

One nominal run at tt on a copy of the extraction of the drawn bank at its commit 9150d91 took 346 CPU s, 3.5 times the schematic's 98 s. The extraction is flat and carries every unit of the trim arrays and every finger as its own device, 1,736 MOS instances against 524 in the schematic, plus 1,048 wiring capacitors. No search needed its second try. The sign-off row runs 10 samples at each of three corners, which at this rate is about 3 CPU hours, and one run stays well inside the bench's 30 minutes.

# Bank: clock trunk coupled into inp

The first capacitance extraction of the bank (`signoff extract signoff/bank_even.toml`, capacitance only) gave inp 86.2 fF of wiring against 57.7 fF on inn, with 31.4 fF of it to ck and 31.6 fF to inn.

- Cause: the three trunks under the row (ck, inp, inn) ran 312 um side by side in metal4, 0.5 um apart. inp had ck on one side and inn on the other, and inn had only inp, so the clock edge was coupled into one input and the two inputs saw different loads.
- Fix: ck moved to metal5 over a vss shield in metal4, inp and inn run 1.4 um apart between two vss shields, and their gate tracks in each column are the two middle ones, each between the other input and a threshold track, all spanning the row.

The extraction after the fix gave 50.5 fF on inp and 49.6 fF on inn, 0.43 fF and 0.74 fF of them to ck, and 18.0 fF between inp and inn. With the inputs later spaced 2.4 um apart and the trunks ended 3 um past the end columns' stubs instead of at the bank's edges, it gave 41.1 fF on inp and 39.8 fF on inn, 0.35 fF and 0.63 fF of them to ck, and 11.9 fF between inp and inn. With the trim arrays redrawn compact the columns are 70.6 um wide instead of 77.2 um and the trunks shorter: the extraction gives 39.7 fF on inp and 38.4 fF on inn, 0.35 fF and 0.60 fF of them to ck, and 11.5 fF between inp and inn.

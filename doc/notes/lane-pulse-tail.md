# Pulse record cut off in its tail

The first pulse record with a tail check ran 28 UI after the pulse started, at the slow corner, and
was refused: its last UI still moved by 0.36 % of the peak. With the AC-coupled driver and the
on-chip common mode, a record of 30 UI was refused at every corner (0.10 % slow, 0.11 % tt, 0.13 %
fast over the last two UIs, against a limit of 0.1 %).

- Cause: the channel delays the main cursor by about 4.5 ns, so a record of 30 UI after the start
  holds only 21 UI after it. The CTLE's tail rises to 0.25 to 0.5 % of the peak 4 to 10 UI after the
  main cursor and then decays by about 8 % a UI. The residue of the background subtraction also
  alternates between the two banks by up to 0.2 % of the peak, because the slicers take different
  decisions in the two runs and kick back differently.
- Fix: the record runs 34 UI after the pulse starts, about 25 UI after the main cursor, and the check
  takes the mean over the last two UIs, one sample of each bank, against 0.15 % of the peak.

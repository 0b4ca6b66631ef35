# Front end: delay search vectors out of reach

The first run of the frontend bench with the sampling-delay search (tt, schematic) stopped at the first decision, 2.65 ns into the transient. ngspice warned that the vector `test` was not available, the search loop never ran, and the transient was not resumed, so THD, margins and residual were all taken from 2.65 ns of record and printed as zeros or nonsense.

The search vectors were made with `let` before the `tran` command. At that point the current plot was the last AC sweep's, and ngspice keeps a vector in the plot that was current when it was made. Once the transient started, its own plot became current and the AC plot's vectors were out of reach. The lane's delay deck does not meet this, because it runs no analysis before its transient, so its vectors sit in the constant plot.

The search vectors are now made after the first `tran` returns. The deck test of the search runs the return-loss block ahead of the transient, as the bench does, and it failed on the first version of the deck.

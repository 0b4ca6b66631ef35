# Lane: a deck's expected second search voided the corner

The clean-clone run of commit 1b4a4df voided the lane and model benches at the fast corner although both ended
with every figure printed and exit status 0. The trim_low deck's first operating-point search failed in source
stepping there, and the lane script ran it again with gmin stepping, as it does for the transistor windows. Its
notice quoted the line that ngspice had written ("Error: The operating point could not be simulated
successfully"), and sign-off takes an error word in a command's output as a failed run.

The notice now says that the search gave up in source stepping and names the first run's log, without quoting
ngspice. A second search that fails still stops the bench with ngspice's own message.

# Background decks refused by Tcl

The first version of the lane script that ran its decks side by side stopped before any deck started,
with "can't read output from command: standard output was redirected".

- Cause: Tcl opens a command pipeline for reading only when it can read its standard output. The decks
  were opened with `open "|ngspice ... > name.log" r`, whose output goes to the log.
- Fix: each deck is opened for writing, `open "|ngspice -b name.sp >& name.log" w`, which Tcl accepts
  with the output redirected. `close` on the channel waits for ngspice and raises an error when it
  exits non-zero, so every deck still fails the bench on its own.

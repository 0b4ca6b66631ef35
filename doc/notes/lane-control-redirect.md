# Comparison read as a redirection in the delay deck

The first one-transient delay deck left an empty file named `half` in its run folder, and every
bisection step took the same branch.

- Cause: in an ngspice .control block, `if decision > half` and `let seen = decision > half` are read
  as a redirection of the output into a file named `half`. The condition was then always true.
- Fix: the generated control block compares with `gt` and `lt`.

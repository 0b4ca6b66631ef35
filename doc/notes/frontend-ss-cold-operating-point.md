# Front end: no operating point from zero at ss, -40 C

With the trim drawn as switched MOS capacitors, so that no trim node floats, we ran the frontend bench at ss_cold under signoff with neither KLU nor a shunt (`signoff sim benches/crossed.toml frontend --corner ss_cold --out build/fe-sscold -j 1`). Its first operating point, for the return-loss sweep with cal cleared, failed in source stepping at about 8 % of the supplies, with singular-matrix warnings at an internal node of the fifth front end's termination resistor and at a cap_cmim node of the first CTLE. ngspice went on, the sine amplitude was never set, and signoff voided the run, so no row was judged. The two later searches of the same run converged (cal cleared for the pulse sweep, cal set for the transient), but each of them started from the node voltages that the search before it had left.

Operating points alone, by hand on the same netlist (build/opcheck, about 2 CPU minutes each), failed in the same way from zero:

| Circuit | Source stepping from zero |
|---|---|
| Whole bench, cal cleared | failed, singular matrix at the same two nodes |
| Whole bench, cal set | failed, singular matrix at the same two nodes |
| Bench without the delay-search front end, cal cleared | failed, without the singular-matrix warnings |

The trim is therefore no longer the cause, and neither is the delay-search copy. The cause is not found yet, and the bench is unchanged.

# Slicer: trim that reads small on the first evaluation

A faster slicer bench read each decision from the first evaluation after the
operating point (a 0.45 ns transient). With the one-sided bank it gave a trim
range of -12 to +12 mV at tt, where a running slicer gives -50 to +43 mV.

The cause is the off trim cells. Their string nodes float over the switch and
bleeder junctions, and at the operating point the leakage holds them near
vss. On the first evaluation the falling drain pulls them below vss, the
junctions clamp them, and an off cell looks almost like an on cell. Within
one cycle the nodes pump up to their running level, where no junction
conducts. Bisected trip points at code 0 read:

| Decision read | 1 | 2 | 3 | 4 | 6 |
|---|---|---|---|---|---|
| Trip point at code 0, tt (mV) | -12.5 | -50.5 | -51.0 | -51.2 | -51.4 |

The slicer bench now reads the second decision of a 1.37 ns run, which is
within 1 mV of the running value. In the lane and in the logic's calibration
the slicers run for many cycles, so they see the running value.

The dac bench still reads the first evaluation, at trim code 32. With the
cmim bank both banks held 32 cells on and 32 off there, so we expected the
clamping to move both drains alike. We have not compared the dac bench's pair
gain at the first and the second evaluation.

## After the MOS-capacitor trim

The trim no longer has floating nodes (slicer-trim-floating-nodes.md), so the clamping above is gone. The first evaluation still differs a little from a running slicer. In a nominal tt deck of the slicer bench's circuit with the trim pins through 4 kohm, run by hand and bisected to 0.02 mV, the threshold at the trip read:

| Decision read | 1 | 2 | 3 |
|---|---|---|---|
| Code 0 (mV) | 86.87 | 85.32 | 85.21 |
| Code 63 (mV) | -84.11 | -82.63 | -82.52 |

The bench keeps reading the second decision, which lies within 0.11 mV of the third.

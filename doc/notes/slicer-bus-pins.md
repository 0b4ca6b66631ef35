# Slicer: bus pin netlisted with commas

A single `trim[5:0]` pin symbol makes xschem write the subcircuit header as
`trim[5],trim[4],...,trim[0]`. ngspice did not split that list the way the
instance line expects, so the supply landed on the wrong port and every node
of the strongarm settled near 0.54 V at the operating point.

We now place six pin symbols, `trim[5]` down to `trim[0]`, in that order. The
header reads `trim[5] trim[4] trim[3] trim[2] trim[1] trim[0]` with spaces, and
the port order that the lane uses is kept.

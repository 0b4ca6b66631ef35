# Bank: latch gate contacts too close

DRC gave Gat.b (GatPoly space 0.18 um) at every latch gate pair, at y = 18.2 um in each column.

- Cause: each latch gate is a PMOS under an NMOS with their gate contacts facing. With the NMOS row at 18.6 um the poly pads of the two contacts were 0.06 um apart. They are the same net, but the poly is drawn as two shapes.
- Fix: the latch's NMOS row moved up to 18.75 um, which leaves 0.21 um of poly space, and the metal1 join between the two contacts grew with it.

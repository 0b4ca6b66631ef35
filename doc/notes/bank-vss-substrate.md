# Bank: upper vss rail joined to the lower one only through the substrate

After the devices were placed right, LVS stopped with "the device at (302.645, 17.47) reaches the rest of its net only through the well or substrate". That device is an NMOS of the upper trim tier.

- Cause: the column had two vss rails, one under the tail and one over the latch. The latch, the upper trim tier and the upper rail were tied to each other in metal, and to the lower rail only through their ptap strips and the substrate, which Magic counts as one net but the silicon does not.
- Fix: a metal3 strap on each side of every column runs from the lower rail to the upper rail and takes both tiers' vss tracks and ptap strips on its way. LVS then matched.

* fuspam lane: slicer trip points of one bank at one trim code
* A floating differential source at the pads, 50 ohm a side, sets a new level before every clock edge
* of the bank, so each edge tests one of its slicers. Every slicer bisects its own trip point over the
* run: the run stops after each decision, and the next level is set with alter before the simulation
* resumes. The lane script writes the level sources and the control block, and the pin drivers hold
* every trim at the deck's code.

.param tckp=3n tckn=3.5n

* LEVELS AT THE PADS
* The lane script stacks one level source a test in series on this base. Each holds its level from its
* own ramp to the next test's ramp, so every level is set on its own.
vlevel_base level0 leveln 0
rlevelp levelp padp 50
rleveln leveln padn 50

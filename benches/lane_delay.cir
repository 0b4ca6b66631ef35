* fuspam lane: delay from each clock pin to the slicer's effective sampling instant
* A floating differential source at the pads steps up across every even clock edge and down across
* every odd one, so the termination keeps its own common mode. Each phase bisects the step position
* in the same transient: the run stops after each decision, and the next step of that phase is moved
* with alter before the simulation resumes. The lane script writes the step sources and the control
* block, one test a clock period.

* Gmin stepping spends about 3,500 Newton iterations on the block decks and fails before
* source stepping finds the operating point in about 300, so it is skipped. A deck whose operating point
* still fails is run again by the lane script with gmin stepping. The transistor windows keep gmin
* stepping, because source stepping fails on them at tt and fast.
.option gminsteps=0

.param tckp=1n tckn=1.5n

* STEPS AT THE PADS
* The steps are stacked in series on a base of -400 mV, so each one is moved on its own.
vstep_base step0 stepn -0.4
rstepp stepp padp 50
rstepn stepn padn 50

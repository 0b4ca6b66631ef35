* fuspam lane: delay from each clock pin to the slicer's effective sampling instant
* A floating differential source at the pads steps up across every even clock edge and down across
* every odd one, so the termination keeps its own common mode. Each phase bisects the step position
* in the same transient: the run stops after each decision, and the next step of that phase is moved
* with alter before the simulation resumes. The lane script writes the step sources and the control
* block, one test a clock period.

.param tckp=1n tckn=1.5n

* STEPS AT THE PADS
* The steps are stacked in series on a base of -400 mV, so each one is moved on its own.
vstep_base step0 stepn -0.4
rstepp stepp padp 50
rstepn stepn padn 50

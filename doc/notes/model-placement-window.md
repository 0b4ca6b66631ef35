# Model: half-height crossing outside the eye window

The first placement took the half-height centre of the model eye as the eye command builds it, one UI of phases centred on the best phase. The model run of the logic bench's tt stream (tests/cases/corners/tt) then stopped with "the worst eye does not close to half its height inside the phase sweep".

- Cause: on that pulse the slicers' dip puts the best phase at 5741 ps, near the start of an eye top that stays within 25 mV for 180 ps. The window ran to 5990 ps, and the worst eye only fell to half its height at about 5995 ps.
- Fix: the placement is taken on the eye over the whole sweep of two UI about the pulse peak (`swept_eye`), and only the printed eye is cut to one UI about its best phase. The tt stream is now placed at 5848.6 ps. A test builds a flat-topped eye whose notch moves the best phase to the start of its top, so that the one-UI window ends on the right crossing, and the placement still lands in the middle.

The lane's measurement of the transistor eye also cuts one UI about the best phase, so the same can happen there.

# Model: placement followed the sampling dip

The model placed the clocks at the best phase of the intrinsic eye, the phase where the smallest of the three eyes is largest. On the tt pulse of the model bench (`signoff sim signoff/fuspam.toml model --corner tt`, schematic, pulse deck with the slicers firing) that phase is 4419 ps, while the midpoint of the worst eye's width at half its height is 4360.5 ps. At 4419 ps the worst eye is 164.4 mV, and at 4360.5 ps it is 138.4 mV (model).

- Cause: the pulse deck fires the slicers at fixed instants, so their sampling dip stays in the pulse after the background run is subtracted. The eye top is within a few mV over more than 100 ps, so the best phase lands on the edge of the dip rather than in the middle of the eye, and it moves wherever the dip sits.
- Fix: the placement is the half-height centre of the intrinsic worst eye, which a narrow dip on the eye top does not move, and it is the same centre on which the lane judges the transistor eye. The THD cases take the intrinsic placement instead of their own, since the lane places its clocks once. The eye at the best phase is still printed (`model_eye_height_mv`), with the eye at the placement beside it (`model_eye_height_placed_mv`).

These figures are from a pulse that still carries the dip. The pulse and background decks with the slicers' clocks held remove it from the model's input, and the figures above will move when they are used.

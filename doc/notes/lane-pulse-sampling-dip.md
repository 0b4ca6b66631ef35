# Sampling dip in the pulse response

The lane placed its clocks 65 to 140 ps away from the transistor eye's centre. At tt the transistor eye
was centred at 4280 ps and the lane sampled at 4419 ps, where its worst eye was 126 mV against 168 mV at
the centre (design review, "Review of the logic, model and corners", on a clean-clone CI run of the
schematic lane).

- Cause: the pulse and background decks clocked both banks at fixed instants (the clock pins' edges at
  220 and 720 ps). While a slicer fires it loads the CTLE differently and dips the differential input by
  about 6 % at its sampling instant. The dip scales with the signal, so it differs between the pulse run
  and the background run and stays in their difference. The model then took its eye centre from a pulse
  dented at those fixed instants.
- Fix: both decks hold the clock pins low. The slicers stay in precharge, so the CTLE still sees their
  load, and the pulse carries no dip. The clocks are placed from that pulse and never placed again. The
  slicers fire at the placed phase only in the transistor windows, and the lane prints each bank's eye
  centre, taken as the midpoint of its worst eye's width at half its height, less its sampling instant
  (placement_error_even_ps and placement_error_odd_ps).
- With the clocks held, the pulse and background decks took 48 and 47 CPU s at tt (model bench at tt,
  schematic, `signoff sim signoff/fuspam.toml model --corner tt -j 1`), against 115 and 113 CPU s in the
  clean-clone CI run of commit 609662f.

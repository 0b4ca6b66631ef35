# Placement error with the pulse's clocks held

With the pulse and background decks' clocks held, the first lane bench at tt placed both banks 106 ps
before their transistor eyes' centres (placement_error_even_ps 106.0, placement_error_odd_ps 105.4). The
worst transistor eye was 140.5 mV at the placed phase against 166.8 mV at its best phase, and the symbol
errors were still 0 in 256 (lane bench at tt, schematic, commit f1a691f, with the model of that tree).

- Cause: the model placed the clocks at the best phase of its own eye, and that eye has two tops, 169.4 mV
  at 4259 ps and 160.4 mV at 4360 ps (linear eye of the same run's pulse). The best phase lands on the
  earlier top, while the midpoint of the transistor eyes' width at half their height is 4363 ps.
- Fix, in the model and not in this tree yet: the clocks are placed at the midpoint of the model's worst
  eye's width at half its height, the measure that the lane judges the placement on. For the pulse of this run that midpoint is 4355.2 ps, which
  would leave an error of about 8 ps. This is a calculation on the model's eye, not a lane run: the lane
  bench with that placement has not been run yet.

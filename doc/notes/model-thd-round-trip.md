# Model: THD printed from the level it was set on

The THD that the model printed for the THD -20 dB case always read -20 dB. Alpha was set from the outer level taken as 400 mV times the pulse at the linear eye's best phase, and the figure was computed back from the same level, so it could not show where the case really sampled. On the tt model bench the level at that phase was 274.5 mV, while the mean level-3 sample at the placement is 244.6 mV. The alpha of the old case (4.08e-6 /mV^2) gives -22.5 dB at the placement, a milder case than the specification's.

- Cause: a round trip through one number, taken at a phase other than the sampling phase.
- Fix: alpha is set from the mean level-3 sample ahead of the cubic at the sampling phases, over two PRBS7 periods in both banks (5.14e-6 /mV^2 at tt). `thd_db` is computed on its own, from the cubic at the mean level-3 sample of the estimate's own PRBS7 set at the placement. A test sets alpha for a 400 mV sine where the samples give 240 mV and sees about -30 dB, and another sets it at two-thirds of the level and sees -8.9 dB.

All figures are from the model, on the schematic block results of `signoff sim signoff/fuspam.toml model --corner tt`.

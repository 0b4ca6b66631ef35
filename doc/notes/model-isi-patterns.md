# Model: PRBS7 misses the worst ISI patterns

After the jitter was integrated over the waveform, the estimate at THD -20 dB on the slow-corner block results of the committed tree came out at 10^-30.5 over the PRBS7 symbols, close to the 10^-29.8 that the committed tree's linearised estimate printed on the same block results. The same thresholds over every combination of the largest cursors gave 10^-21.0.

- Cause: the slow pulse has a second post-cursor of -1.9 % and a tail of 0.1 to 0.3 % a UI out to eleven UI. PRBS7 holds only 127 of the 4096 patterns of the six largest cursors, and none of those that line them up against the outer levels.
- Fix: the estimate runs over both sets and the row takes the worse. Cursors under 0.2 % of the main cursor, or beyond the five largest, are added at their worst (3.6 mV at the outer level on these inputs), so the pattern estimate errs on the safe side.

The figures are from the model. The block results came from `signoff sim signoff/fuspam.toml model --corner slow` on a copy of the committed tree, and the training from the harness around the whole fuspam_ctrl.

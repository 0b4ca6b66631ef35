# Tracking: quantile average biased by the hold after each step

## What failed

On the logic bench, nominal_fast put threshold e0 at −187.6 mV against the median midpoint of −179.9 mV (−1.18 LSB), and thd20_slow put o0 at −161.2 mV against −155.2 mV (−1.08 LSB). The check allows ±1 LSB.

We printed every park's average from a scratch copy of the RTL in the track harness, on the same model streams with 3 mV noise, and compared it with the median of the population that park measures. The level loops were right. On the fast stream, e0's park on level 1 after a level-2 predecessor read 46.9 against a median at code 49.3, and its other three parks were within 0.6 LSB. Over the typical, slow, fast and THD −20 dB streams with two noise seeds, the quantile midpoints were up to 0.92 LSB off, and rounding to a code added the rest.

## Cause

- While averaging, every step was followed by a 12-cycle hold whose votes were thrown away. The model streams replay 254 symbols, so a bank repeats every 31.75 cycles and each population a park measures has only 8 distinct samples. The steps fire on particular samples of the pattern, so the dropped votes are always the same ones and the balance point moves. The unit tests replay 4096 random symbols and did not show it.
- The DAC takes the quarter code rounded half up, so one DAC code covers the quarter codes from c − 1/2 to c + 1/4 LSB. The mean quarter code is therefore 1/8 LSB below the mean DAC code that the decisions saw.

## Fix

- The hold is removed. Every vote counts, including those made with the previous code while a step is in the pipeline. The limit cycle grows to a few quarter steps, but the net votes over the average stay bounded, so the time average of the code sits where the weighted decisions balance.
- The average is read 1/8 LSB higher.

With these changes and the coarse start of the large post-cursor note, the worst quantile midpoint error on the same streams and seeds fell to 0.23 LSB. Both logic bench cases now pass, with the nominal settle count unchanged at 12,811 words (11,787 at the fast corner).

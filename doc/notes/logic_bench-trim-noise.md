# Logic bench: offset trims more than one step off with noise

With the bench's 3 mV rms noise, the offset trims found in CAL often end 1.0 to 1.3 trim steps (once 1.9)
below the value that cancels the slicer's offset at DAC code 64. At the tt corner with no offset, code 64 sits at
+2.98 mV, so trim 30 leaves -0.22 mV and trim 29 leaves -1.82 mV (step 1.6 mV). Most cases end with one or
more slicers at 29. With the noise set to 0 every trim lands within one step.

The search is a successive approximation that keeps a trial bit while the majority of 64 decisions is high,
so it returns the last code whose output is still high, and its residual lies between minus one step and
zero before noise. The last trial sits within a fraction of a millivolt of zero input, where 3 mV of noise
makes the majority close to a coin toss, and a low verdict there drops the result one code further.

The fix belongs in the offset calibration, not in the bench: after the last bit, measure the final trim and
the trim one code up, and keep the one whose count of high decisions lies nearer half the votes, as the
trip-code search already does. The residual is then within half a step plus the noise band. The bench's
check (within one trim step) is unchanged, and the cases stay listed as misses until the calibration
is changed.

# Model: estimate runtime

The first version of the harmful-offset estimate took 14 s of CPU a run and the others about 4 s, against a model bench that must stay near 5 minutes a corner.

- Cause: `scipy.stats` took 3 s to import in every Python process, and the harmful-offset search recomputed the waveforms of all 8192 pattern symbols whenever the jitter grid was widened, because the sample set cached only its last grid.
- Fix: the model uses `scipy.special` (ndtri and log_ndtr) only, and the sample set keeps the waveforms of every grid it has built. The harmful-offset estimate now takes 9 s and the others under 2 s, and the four estimates run side by side.

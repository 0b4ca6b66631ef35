# Clock kickback in the pulse response

The first model runs estimated a symbol error rate of 10^-2.0 at THD -20 dB at the fast corner, with 10^-28
from noise alone. The jitter term dominated because the slopes at the sampling instants jumped from 0.4 to
3.9 mV/ps between phases 10 ps apart.

- Cause: the pulse response is taken from the whole lane with both banks clocked, so the slicers' kickback
  on the CTLE output (a few mV every clock edge) was part of the response. Superposition then repeated those
  spikes once per cursor, and the slope of the sum followed them.
- Fix: the lane script runs the pulse deck twice, with the single pulse and with the background alone, and
  the model takes the difference. The kickback is the same in both runs and drops out. On the same corners
  the estimate at THD -20 dB moved to 10^-36 (tt) and 10^-28 (fast), and the model's eye width at tt from
  0.62 to 0.73 UI against 0.74 UI measured on the transistor lane.

# Front end: bench run time

The first version of the frontend bench took 9 minutes at tt. It carried two copies of the channel ladder (one for an isolated pulse, one for the PRBS in cal) and ran the transient with a 2 ps step.

We now read the pulse response from an AC sweep of the PRBS path with `cal` cleared, and form the pulse in the post script (benches/frontend_pulse.py). Only one channel copy remains, and the transient uses a 10 ps maximum step. A run takes about 70 s. The pulse figures are therefore small-signal, and the CTLE's compression is reported separately as `ctle_thd_db`.

The sine copy of the front end keeps its slicers in precharge. When they were clocked, their kickback at 1 and 2 GHz was coherent with the sine and landed on the harmonics, so THD moved by up to 5 dB between runs.

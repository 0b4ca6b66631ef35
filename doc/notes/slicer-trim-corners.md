# Slicer: trim range short at the ss_bcs crossing

The complementary trim bank meets the own rows slicer_trim_low and slicer_trim_high (55 mV or more
on each side) at tt, slow and fast, with 63.5 mV the smallest side over 20 samples. At the crossed
corners it misses them: -52.2 and +50.1 mV at ss_bcs on every sample, and +54.3 mV on one sample at
ss_cold (doc/crossed/slicer.md).

The cause is the spread of the trim step. It follows the passive corner and the temperature, from
1.63 mV a code at ss_bcs to 2.90 mV at ff_wcs. The step is set mostly by the ratio of the cmim
string to the junctions below it, which we expect to move with both, but we have not separated the
terms.

No fix has been made yet. A unit cell about 12 % stronger would meet the rows at ss_bcs, with a step
near 3.2 mV at ff_wcs, which still leaves the trimmed offset well inside 12 mV.

## After the MOS-capacitor trim

The switched MOS-capacitor trim (slicer-trim-floating-nodes.md) no longer depends on cmim or junctions, so the passive corner no longer sets its step. Its step follows the transistors instead, and it is smallest at ss, -40 C. We expect the cause to be the units' threshold, highest there, so that they leave inversion earliest as the drain nodes fall, but we have not checked it.

A nominal deck of the slicer bench's circuit at ss_cold (ss, 1.14 V, -40 C, wcs), run by hand with the trim pins through 4 kohm and bisected to 0.02 mV, put the threshold at the trip at +48.5 mV at code 0, +1.49 mV at code 31, +0.01 mV at code 32 and -47.0 mV at code 63, a mean step of 1.52 mV on the threshold. The operating points converged by gmin stepping, with no shunt. With the threshold gain of 1.03 to 1.17 that the cmim trim's crossed run measured at ss_cold, that is about 50 to 57 mV on each side of mid trim, so the own rows' 55 mV is likely missed at ss_cold. The crossed run with mismatch samples (`signoff sim benches/crossed.toml slicer --corner ss_cold --samples 5`) has not been run on this trim, nor has ss_bcs.

In the first trials at tt a unit of 0.15/0.15 um gave a step about 25 % larger than 0.15/0.13 um (3.3 against 2.6 mV on the threshold). Scaled by the same 25 %, we expect about 1.9 mV on the threshold at ss_cold and about 4.2 mV at fast, which still leaves the trimmed offset well inside 12 mV. It has not been run at the corners.

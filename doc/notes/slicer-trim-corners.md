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

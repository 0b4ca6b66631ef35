# Restart with skip calibration during CAL

## What failed

A write of CONTROL with start and skip calibration moves the sequencer straight to INIT. In the first version the
calibration block was started only by a start without skip, and nothing stopped it. After a restart during CAL it
kept running, so `cal` stayed high and muted the CTLE while the tracking core trained, and the end of the calibration
overwrote the TRIM registers in the middle of TRACK. We found this by reading the sequencer, before a test covered it.

## Fix

A start with skip calibration now stops the calibration block and clears its flags, and the TRIM registers are
loaded only when calibration ends in the CAL state. tests/test_rtl_cal.py restarts 600 cycles into CAL, after one
slicer has been flagged, and checks that `cal` stays low for the next 10,000 cycles, that CAL_FAILED reads 0 and
that the trims keep their register values.

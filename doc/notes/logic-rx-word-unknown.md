# rx_word unknown after reset

## What failed

The reset test drives every input except rst_n to X. With the gearbox running from reset, rx_word copies the captured
word_in within two cycles of the release, so all of its bits turn unknown. A copy of the RTL with the gearbox enabled
from reset printed `unknown_outputs = 32` under `tclsh scripts/reset_test.tcl -rtl COPY`, every bit of rx_word.

## Cause

rx_word is a data path from word_in. Its reset value holds only until the first word arrives.

## Fix

The gearbox runs only while the state is RUN. Outside RUN, rx_valid is low and rx_word keeps its last value, which is
0 after reset. tests/test_rtl_reset.py keeps the copy with the gearbox always enabled as a known answer (32 unknown
bits, all in rx_word).

# Logic bench: DAC files read as garbled under Verilator

The first build of the slicer model rejected every two-column DAC curve with "garbled line 1". The reader
scanned each line with the eight-field format of the per-slicer layout and took a count of 2 as the
two-column layout.

Under Verilator, `$sscanf` returns -1, not the number of fields matched, when the line ends before the
format does. A two-column line therefore never gave 2.

The readers in tb/lane_slicers.sv now count the fields of a line first and scan it with the format of
that many fields. The same applies to the two- and three-field lines of the offset file.

A comment in the same file that began with the word "Verilator" was taken as a Verilator pragma and
stopped the build with a syntax error, so such comments are worded differently.

# Logic bench: a register read of the error slicer's code failed on a code the port had held

With the model placing its clocks at the half-height centre of the eye, case nominal_fast failed its
register check with "DAC6 reads 26, port holds 25", and offsets_ppn and offsets_npn failed the same way in a
run on pulses from a later model bench at the same three corners.

The check accepted the code at the start of the read or at its end. In RUN the error slicer's code is
the quantile loop's output and can step up and back within the two falling edges of one access, so the
register returned a code that the port held in between. The logic was right and the check was too narrow.

The bench now records the code of each slicer on every falling edge of the access and accepts any code the
port held while the read was in flight. A read of a code the port never held still fails.

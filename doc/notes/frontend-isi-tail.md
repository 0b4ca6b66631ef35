# Front end: long channel tail after a single zero

With one degeneration zero (R3 and C1 only) the residual peak distortion at the CTLE output stayed between 13 % and 20 % of the main cursor at tt over every R3 and C1 we tried. The first post-cursor could be nulled, but the channel's skin-effect tail left 4 to 7 mV on each of the next ten cursors.

We added a second branch between the sources, R6 in series with C5, which lowers the degeneration from about 100 MHz upward and lifts the gain there. The sizes came from a sweep of the pulse response (driver, channel, front end and slicer load) at tt. With R6 at 1.1 kΩ and C5 at 490 fF the residual fell to 5.7 % at tt.

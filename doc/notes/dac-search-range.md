# DAC: trip-point searches that missed their range

The first run of `make dac100` left 3 of 100 fast samples without figures (samples 21, 35 and 70). In each of them one trip-point search had run to the edge of its range, so the bench printed nothing and the rows stood unmeasured.

The cause is the curvature of the strongarm's trip point. Its pair gain changes by up to 7 % between neighbouring quarters of the code range in some samples, so codes 32 and 96 lay up to 7 mV off the line through their neighbours, against a range of ±7.6 mV.

We widened the ranges (±13 mV at codes 32 and 96, ±61 mV at code 0) and added a second try: a search that only ever moved one way is moved by 1.8 times its half-width toward that side and run again. Sample 21 then gives a largest step of 7.32 mV. A search that misses twice still leaves the rows unmeasured.

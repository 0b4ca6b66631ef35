# Slicer: bench run time

The slicer bench ran 39 bisection transients a sample. Each starts from its own operating point, runs for two clock cycles and reads the second decision. A sample took 50 to 54 CPU s over the three corners, and the bench runs 20 samples at each.

We profiled slow sample 1 with `rusage` after every analysis. Device evaluation dominates, so CPU follows the Newton iterations.

| Analysis | Count | Iterations before | Iterations after |
|---|---|---|---|
| Operating point with the pads open | 1 | 178 | 77 |
| Operating points of the gain pass | 2 | 218 | 210 |
| Operating points of the transients | 39, then 38 | 3,833 | 3,579 |
| Transients | 39, then 38 | 19,511 (6,669 time points) | 18,405 (6,194 time points) |
| Total | | 23,740 | 22,271 |

The transients cost most. Their step is capped at 10 ps by the print step, and nearly all of the 171 time points of a run sit on that cap. At tt and fast the operating points cost more, 240 to 300 iterations a transient against about 95 at slow.

We changed three things, none of which moves a figure:

- The clock's first edge is 20 ps after the operating point instead of 100 ps, and the run ends at 1.37 ns, so the second decision is still read 350 ps after its clock edge.
- noopiter skips the first Newton pass of each operating point, which always stops on a singular matrix.
- Pass 1 searches ±50 mV in 7 steps instead of ±100 mV in 8. The final step is the same 0.78 mV on the same grid, so a trip point inside ±50 mV gives the same result with one transient fewer. The largest untrimmed trip point of the 60 samples lies 37 mV from zero in threshold, and one outside the range is found by the second try that every pass has.

The full runs of 20 samples a corner, with the same seeds, printed the same figures in every sample:

| Corner | CPU s a sample, before | after | Iterations, sample 1, before | after |
|---|---|---|---|---|
| slow | 49.9 | 43.3 | 23,740 | 22,271 |
| tt | 53.7 | 45.3 | 30,872 | 28,443 |
| fast | 50.1 | 48.1 | 32,990 | 31,015 |

The load average was 5 to 8 during the runs before and 12 to 22 during those after, which inflates the CPU time after. The iterations of sample 1 fell by 6 to 8 %.

We tried and dropped the following:

- A 20 ps cap on the time step saved about a quarter of the iterations. It moved the trip points at trim codes 0 and 63 by up to 3.7 final bisection steps at fast, and at tt it changed a figure in 19 of 20 samples and narrowed the trim range by about 0.2 mV on each side on average. A 15 ps cap still moved the trip point at code 63 by one step in both tt samples we tried, and a 40 ps cap with trtol=1 moved an untrimmed trip point by two steps. In the one sample we ran with a 5 ps cap, no trip point was more than one step from the 10 ps run.
- itl2=20, which helps the dac bench, changed the iterations of six samples by -13 to +13 % and was not kept.

## After the MOS-capacitor trim

The trim change added a plain run at each corner that bisects all 64 codes (about 330 transients), and the bits drawn as instances of m = 2 add PSP devices to every run. Each corner was timed with `time signoff sim signoff/fuspam.toml slicer --corner CORNER -j 1`, one run after another on the shared machine:

| Corner | Trim | User CPU (s) | Wall (s) | Load average during the run |
|---|---|---|---|---|
| tt | cmim strings, 20 samples | 878 | 931 | 6 to 10 |
| tt | MOS units as one m = 2^i instance, 20 samples and the sweep | 922 | 941 | 8 to 11 |
| tt | MOS units in m = 2 instances, 20 samples and the sweep | 1,426 | 1,449 | 13 to 17 |
| slow | MOS units in m = 2 instances, 20 samples and the sweep | 1,425 | 1,441 | 3 to 8 |
| fast | MOS units in m = 2 instances, 20 samples and the sweep | 1,956 | 1,991 | 5 to 6 |

In the last tt run the samples took about 50 s of wall time each and the sweep 7.7 minutes. The load differs between the runs, so the CPU times compare only roughly. In CI the sweep is one run beside the 20 samples of its corner, so with several jobs it sets the bench's wall time at a corner.

# Crossed corners: logic bench

The logic bench runs the RTL of fuspam_ctrl around the behavioural lane, with each corner's inputs kept in
tests/cases/corners. No process, supply, temperature or passive corner of the simulator bears on it, so in
normal sign-off it runs once (no_corners). We ran it once at every crossing anyway:

```
signoff sim benches/crossed.toml logic --corner ss_cold,ff_hot_low,tt_wcs,tt_bcs,ss_bcs,ff_wcs --out build/logic_bench-crossed -j 2
```

The figures come from the RTL on streams made from schematic-level corner inputs. Every crossing printed the
same figures, as expected for a bench with no corner.

| Crossing | cases | failures | Row logic_cases | Row logic_bench |
|---|---|---|---|---|
| ss_cold | 30 | 66 | met | missed |
| ff_hot_low | 30 | 66 | met | missed |
| tt_wcs | 30 | 66 | met | missed |
| tt_bcs | 30 | 66 | met | missed |
| ss_bcs | 30 | 66 | met | missed |
| ff_wcs | 30 | 66 | met | missed |

The failed checks are the same at every crossing and the same as in the Results section of the logic bench's
notes: 59 offset trims that end more than one trim step from the offset they cancel, the wrong lock of
h1_0p25, and two thresholds 1.04 DAC steps from their midpoints. The RTL was the working tree of
2026-12-20 at 05:46 UTC.

The calibration and the tracking core were changed after this run. The same crossings run again on the
changed core (doc/crossed/tracking.md) printed 30 cases and 0 failures at each.

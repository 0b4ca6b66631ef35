# Crossed corners: tracking core

The tracking core is RTL, and its shortest bench is the logic bench, which runs it inside fuspam_ctrl around the behavioural lane. No process, supply, temperature or passive corner of the simulator bears on that bench, so every crossing runs the same cases on the same corner streams from tests/cases/corners. We ran it once at every crossing with the tracking core of the split-dwell and quantile changes:

```
signoff sim benches/crossed.toml logic --corner ss_cold,ff_hot_low,tt_wcs,tt_bcs,ss_bcs,ff_wcs --out build/track_fix-crossed -j 2
```

The figures come from the RTL on streams made from schematic-level corner inputs. Every crossing printed the same figures.

| Crossing | cases | failures | Row logic_cases | Row logic_bench | nominal_tt settle words |
|---|---|---|---|---|---|
| ss_cold | 30 | 0 | met | met | 12811 |
| ff_hot_low | 30 | 0 | met | met | 12811 |
| tt_wcs | 30 | 0 | met | met | 12811 |
| tt_bcs | 30 | 0 | met | met | 12811 |
| ss_bcs | 30 | 0 | met | met | 12811 |
| ff_wcs | 30 | 0 | met | met | 12811 |

Nothing failed at any crossing.

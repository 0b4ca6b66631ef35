# Crossed corners: logic reset test

The reset test is the logic's shortest bench. It simulates the RTL of fuspam_ctrl in Icarus, so no process, supply,
temperature or passive corner bears on it, and it runs once in normal sign-off (no_corners). We ran it once at every
crossing anyway, as the crossed-corner configuration asks:

```
signoff sim benches/crossed.toml reset --corner ss_cold,ff_hot_low,tt_wcs,tt_bcs,ss_bcs,ff_wcs --out build/logic_top-crossed -j 2
```

The figures come from the RTL, not from a schematic or a layout. Nothing failed.

| Crossing | unknown_outputs | checked_cycles | Row reset_unknown |
|---|---|---|---|
| ss_cold | 0 | 64 | met |
| ff_hot_low | 0 | 64 | met |
| tt_wcs | 0 | 64 | met |
| tt_bcs | 0 | 64 | met |
| ss_bcs | 0 | 64 | met |
| ff_wcs | 0 | 64 | met |

The synth bench was not run at the crossings. It maps onto the typical library only and prints no timing.

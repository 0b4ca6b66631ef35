# Crossed corners: deserializer

The deserializer bench (benches/deserializer.sp with model/deserializer_words.py) is the shortest bench
of the lane's digital side. We ran it at the six crossings of process, supply, temperature and passives
in benches/crossed.toml:

```
signoff sim benches/crossed.toml deserializer --corner ss_cold,ff_hot_low,tt_wcs,tt_bcs,ss_bcs,ff_wcs --out build/lane-crossed -j 2
signoff sim benches/crossed.toml deserializer --corner tt_wcs,tt_bcs,ss_bcs,ff_wcs --out build/lane-crossed2 -j 2
```

The figures come from the schematic netlists (kit standard cells as transistors, estimated wire loads).
"none" marks a crossing where ngspice did not finish.

| Figure | ss_cold | ff_hot_low | tt_wcs | tt_bcs | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| word_errors | 0 | 0 | none | none | 0 | 0 |
| words_checked | 11 | 11 | none | none | 11 | 11 |
| word_delay_min_ps | 366 | 221 | none | none | 353 | 184 |
| word_delay_max_ps | 442 | 264 | none | none | 422 | 221 |
| codes_even | 8 | 8 | none | none | 8 | 8 |
| codes_odd | 8 | 8 | none | none | 8 | 8 |
| clock_delay_even_ps | 85 | 63 | none | none | 88 | 52 |
| clock_delay_odd_ps | 84 | 62 | none | none | 87 | 51 |
| clock_edge_max_ps | 48 | 42 | none | none | 54 | 32 |
| data_delay_ps | 210 | 231 | none | none | 205 | 244 |
| deserializer_power_mw | 1.15 | 1.25 | none | none | 1.15 | 1.49 |
| clock_buffer_power_mw | 1.01 | 1.09 | none | none | 0.99 | 1.33 |

Every crossing that finished met every deserializer row (no word error, 11 words checked, word and err
change 184 to 442 ps after the falling edge of clk250). The figures of ss_bcs and ff_wcs come from the
second run.

tt_wcs and tt_bcs gave no figures, because ngspice was stopped by the bench's time-out, so nothing is
known of the circuit there. The machine ran the whole team's final simulations at the same time, at a
load of 20 to 48 on 8 cores, and under that load the bench took 11 to 12 CPU minutes. The first run
stopped tt_wcs, tt_bcs, ss_bcs and ff_wcs at the time-out of 20 minutes of wall time. We raised it to
40 minutes and ran those four again, and tt_wcs and tt_bcs stopped once more, at 10.8 CPU minutes
each. These two crossings remain to be run on a quiet machine.

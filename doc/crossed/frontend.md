# Front end at the crossed corners

The figures come from the frontend bench on the schematic, run with

```
signoff sim benches/crossed.toml frontend --corner ss_cold,ff_hot_low,tt_wcs,tt_bcs,ss_bcs,ff_wcs --out build/frontend-crossed -j 2
```

on the CTLE with the M25 cal switch. Its ss_cold and ff_hot_low runs did not finish within the bench's 30 minutes then in force, with a load average near 30 on the machine. We gave the bench 60 minutes and ran ff_hot_low again on its own (`--corner ff_hot_low --out build/frontend-hot -j 1`), which took 21 minutes. Margins are Vds - Vdsat, worst over the last period of the outer-level sine. "AC" is the slice's own common mode behind the bench's DC blocks, and "0.85 V" and "0.95 V" are a DC-coupled partner at the ends of its range.

| Figure | ff_hot_low | tt_wcs | tt_bcs | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| Input common mode, AC (V) | 0.890 | 0.937 | 0.937 | 0.890 | 0.984 |
| Tail margin, AC / 0.85 V / 0.95 V (mV) | 176 / 144 / 223 | 164 / 90 / 175 | 172 / 97 / 183 | 87 / 52 / 138 | 245 / 132 / 216 |
| Pair margin, AC / 0.85 V / 0.95 V (mV) | 82 / 120 / 26 | 123 / 203 / 111 | 217 / 296 / 205 | 205 / 240 / 151 | 118 / 249 / 152 |
| Tail current, AC / 0.85 V / 0.95 V (mA) | 2.23 / 2.20 / 2.28 | 2.10 / 2.07 / 2.11 | 2.11 / 2.08 / 2.11 | 2.07 / 2.07 / 2.09 | 2.17 / 2.08 / 2.14 |
| CTLE THD, AC / 0.85 V / 0.95 V (dB) | -49.4 / -50.6 / -46.2 | -47.6 / -48.3 / -47.4 | -50.1 / -50.4 / -50.0 | -50.3 / -50.4 / -49.8 | -47.1 / -47.7 / -47.4 |
| Sine at the slicer input (mV) | 192 | 262 | 203 | 198 | 272 |
| Return loss (dB) | -20.1 | -18.4 | -20.2 | -20.3 | -18.3 |
| Pad capacitance (fF) | 294 | 332 | 290 | 286 | 336 |
| Cal residual at the sampling instants (mV) | 0.21 | 0.12 | 0.09 | 0.71 | 0.07 |
| Main cursor (mV) | 223.4 | 295.9 | 235.4 | 229.2 | 306.4 |
| Residual ISI (% of the main cursor) | 6.4 | 4.8 | 6.5 | 6.4 | 5.0 |

Every own row of the front end held at these five crossings. The tightest figure is the input pair's margin at ff_hot_low with a partner at 0.95 V (26 mV).

## ss_cold

ss_cold had not left its operating point after 30 minutes. Scratch runs of the same deck at ss_cold showed that one front end on its own reaches its operating point in about a second of CPU, and one front end with its eight-slicer load in 27 s (9 s with the strongarm netlisted from the last commit). Two loaded copies took four minutes and went through gmin stepping, and the whole deck with four loaded copies did not finish.

We then ran the same deck, as signoff had written it for ss_cold, by hand with `.option klu` added and nothing else changed. Its operating point converged, and the run finished in about 26 minutes. Its figures are below. They come from the schematic but not from a signoff run, so they stand here as evidence only.

| Figure | ss_cold, KLU run by hand |
|---|---|
| Input common mode, AC (V) | 0.890 |
| Tail margin, AC / 0.85 V / 0.95 V (mV) | 70 / 34 / 123 |
| Pair margin, AC / 0.85 V / 0.95 V (mV) | 199 / 234 / 147 |
| Tail current, AC / 0.85 V / 0.95 V (mA) | 2.04 / 2.04 / 2.04 |
| CTLE THD, AC / 0.85 V / 0.95 V (dB) | -46.5 / -46.4 / -46.3 |
| Sine at the slicer input (mV) | 282 |
| Return loss (dB) | -18.5 |
| Pad capacitance (fF) | 329 |
| Cal residual at the sampling instants (mV) | 0.13 |
| Main cursor (mV) | 317.6 |
| Residual ISI (% of the main cursor) | 4.4 |

The tail's margin with a partner at 0.85 V (34 mV) is the smallest at any corner we ran.

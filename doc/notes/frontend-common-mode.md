# Front end: input common mode

The slice sets its own input common mode. The centre tap of the termination is held at about 0.78 vdd by an rppd divider from vdd (R3, 5.3 kΩ, over R4, 18.8 kΩ), with the existing 1.9 pF of cap_cmim as its decoupling. The CTLE takes the pads' mean through its own 20 kΩ taps for its replica and its cal pair, so its bias follows the same point. The divider draws 50 µA at 1.2 V, which is 0.015 pJ/bit at 4 Gb/s.

The tap voltage tracks vdd, and so do the CTLE's output nodes, so the input pair's drain headroom moves with the tap. On an AC-coupled line the tap sits inside the CTLE's window at every corner we ran.

## Bench driver

The bench driver (pam4_driver, written by model/prbs.py) is AC-coupled by 100 nF on each leg. This is bench equipment, not part of the slice. With 200 Ω around the differential loop the time constant is 10 µs:

- a constant outer level droops by 2 % over 200 ns, which a unit test checks in ngspice,
- PRBS7's running sum moves the baseline by about 0.2 mV at the driver, and its mean (3.1 mV of 400 mV) by less than 0.1 mV over 300 ns.

The driver's EMF rests at zero differential at the operating point and reaches the first symbol's level within half an edge. The DC blocks thus start with the pattern's charge, and the lane benches keep their lead-in unchanged.

## DC-coupled partner

A DC-coupled partner sets the pad common mode itself, because its 50 Ω a side is far below the divider's 4.1 kΩ. It must sit between 0.85 and 0.95 V. Over that range the frontend bench holds both the CTLE tail and the input pair in saturation, with the outer-level sine applied, at every corner below.

| Figure | slow | tt | fast |
|---|---|---|---|
| Input common mode, AC-coupled (V) | 0.891 | 0.937 | 0.984 |
| Tail margin, AC / 0.85 V / 0.95 V (mV) | 80 / 45 / 130 | 168 / 93 / 178 | 252 / 139 / 224 |
| Pair margin, AC / 0.85 V / 0.95 V (mV) | 113 / 148 / 60 | 170 / 249 / 158 | 215 / 344 / 248 |
| Tail current, AC / 0.85 V / 0.95 V (mA) | 2.07 / 2.06 / 2.09 | 2.10 / 2.07 / 2.11 | 2.18 / 2.09 / 2.15 |
| CTLE THD, AC / 0.85 V / 0.95 V (dB) | -47.7 / -48.1 / -46.3 | -48.9 / -49.4 / -48.8 | -49.6 / -49.6 / -49.6 |

The slow and tt figures come from `signoff sim signoff/fuspam.toml frontend --corner slow,tt --out build/frontend-final2 -j 2`, and the fast ones from the same bench run into build/frontend-final, all on the schematic. Five of the six crossed corners held as well (see the front end's crossed-corner results). The bench has not finished a signoff run at ss, -40 C. A run of the same deck by hand with KLU held the range there too, with 34 mV of tail margin at 0.85 V.

The tightest margins are the tail at the low end (45 mV at slow) and the input pair at the high end (60 mV at slow). The THD is measured with a 1 GHz sine that gives each pad what the driver's outer level gives through the channel, which put 255 mV (slow), 232 mV (tt) and 211 mV (fast) at the slicer input.

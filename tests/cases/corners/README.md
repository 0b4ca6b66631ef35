# Corner inputs of the logic bench

The logic bench has no corner of its own. Its model streams are built at run time from the three files kept
here for each corner (tt, slow, fast):

| File | Content |
|---|---|
| pulse.txt | pulse response from the bench driver to the slicer input, one symbol at level 2 on level 1 |
| ctle_dc.txt | static transfer from the pads to the slicer input (vin_mV vout_mV) |
| dac_curve.txt | threshold DAC code to threshold at the slicer input (code threshold_mV) |

All three come from the schematic netlists. They were made by

```
signoff sim signoff/fuspam.toml model --corner tt,slow,fast --out build/logic_bench-inputs -j 3
```

on commit f533330, the pulse and background decks holding both banks' clocks low so that the pulse carries
no sampling dip. dac_curve.txt is copied from each corner's run folder unchanged.

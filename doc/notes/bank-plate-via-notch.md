# Bank: metal1 notches at the trim plate vias

The first DRC run of the redrawn trim array gave M1.b (metal1 space or notch 0.18 um) at every capacitor plate bar.

- Cause: two notches. The 0.16 um wires from the capacitor contacts to the plate bar were narrower than the kit's 0.26 um contact metal, which ended 0.15 um under the bar. The plate via's 0.3 um pad stood 0.04 um beside the last contact metal, under a 0.2 um bar.
- Fix: the wires from the contacts are 0.26 um wide, as the contact metal, and the plate bar is 0.3 um high, as the via pad.

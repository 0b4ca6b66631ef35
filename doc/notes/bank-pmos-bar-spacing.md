# Bank: metal2 bars over the core PMOS too close

DRC gave M2.b (metal2 space 0.21 um) over the cross-coupled PMOS M7 and M8.

- Cause: the outn (outp) bar and the vdd bar over the 1 um fingers were drawn 0.44 um apart, centre to centre, with 0.3 um via pads, which leaves 0.14 um.
- Fix: the bars sit 0.26 um either side of the middle of the diffusion (12.64 and 13.16 um), which leaves 0.22 um and keeps the pads on the 0.86 um drain and source metal.

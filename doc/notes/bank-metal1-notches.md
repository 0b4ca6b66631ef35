# Bank: metal1 notches at gate stubs and the latch stack node

DRC gave M1.b (metal1 space or notch 0.18 um) at the precharge gates of the core (y = 14.25 um) and at the latch's stack node (y = 19.94 um).

- Cause: in both places a metal1 piece narrower than the shapes it joined left a short notch. The 0.26 um stub from a 0.51 um gate bar to a 0.3 um via pad, 0.1 um long, left a 0.1 um slot each side. The 0.2 um bar joining M3's source to M4's drain reached only the 0.16 um stubs, and the 0.26 um drain metal of the devices stood 0.12 um under it.
- Fix: the precharge stubs are as wide as their via pads, and the stack-node bar covers the full drain metal of both devices.

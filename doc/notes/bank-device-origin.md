# Bank: transistors placed 0.19 um off their wiring

The first LVS run of the drawn bank found 212 NMOS in the layout against 188 in the schematic, and the input ports lacked their gates (port inp lacked 4 gates, ck 4 NMOS and 16 PMOS gates). In the GDS the input devices' diffusion sat at 7.49 to 9.49 um instead of 7.3 to 9.3 um, so the metal1 gate stubs ended beside the gate contacts.

- Cause: the script places each generated device by its origin, which the kit's Magic generator puts 0.095 um (0.135 um for a dogboned 0.15 um finger) from the middle of the diffusion, towards the gate contacts. The script applied the offset with the wrong sign, so every device moved twice the offset, away from the rows its wires were drawn for.
- Fix: the origin is placed on the gate-contact side of the middle of the diffusion (`device` in layout/bank_even.tcl). The next run matched.

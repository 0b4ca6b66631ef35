# Channel ladder

The channel is a coupled board trace followed by a coupled package trace, each an RLGC line with skin-effect and wideband Debye dielectric loss. `make channel` tunes the board length for the loss target and writes the ngspice ladder and a Touchstone file of the lines. We met four problems on the way.

## Board length

A few centimetres of FR4 stripline lose well under 1 dB at 1 GHz. The 100 µm stripline in channel/channel.toml loses about 11 dB/m there, so the board trace had to grow to 598 mm for Sdd21 to reach -7.0 dB with the pads in place. We kept physical line parameters and let the length follow. The channel delay is about 4.2 ns as a result, which the lane must allow for before the first compared symbol.

## Branch fits

With three skin blocks and three dielectric branches on fixed, log-spaced poles the ladder lost 0.8 dB more than the lines at 1 GHz. The fits rippled by 10 to 17 % around 1 GHz, and the dielectric loss term was lost in the fit because it is about 1 % of the susceptance.

- We now weight the real and imaginary parts of each fit by their own size.
- The poles are placed by a search over 30 MHz to 8 GHz, with four blocks and four branches.
- The internal impedance is taken as R_dc·sqrt(1 + jf/f_s) rather than R_dc plus a sqrt(f) term, which overstated the loss below 100 MHz.

The ladder is now within 0.03 dB of the lines at 1 GHz.

## Transient cost

With the loss networks in every one of 162 sections, 150 ns of PRBS through the channel alone took 55 s in ngspice, against 8 s for the same ladder without them. The loss networks are now lumped into one section of every five, and the dielectric branches of a group into one node. This moves Sdd21 by less than 0.03 dB to 2 GHz and brings the run to 23 s.

## Pulse peak time

At 10 sections per wavelength at 4 GHz the ladder pulse peaked 18 ps before the inverse FFT of the lines, against a 20 ps limit. The broad peak moves with the extra high-frequency loss of the lumped sections (0.27 dB at 2 GHz). We use 14 sections per wavelength (227 sections), which leaves the peak 6 ps early and the main cursor 2 % low.

## Results

These figures come from `make channel` and from tests/test_channel.py (ngspice AC and transient runs of the ladder with ideal pads and terminations).

| Figure | Lines | Ladder |
|---|---|---|
| Sdd21 at 1 GHz | -7.00 dB | -6.98 dB |
| Sdd21 at 2 GHz | -11.24 dB | -11.45 dB |
| Sdd21 at DC | -0.52 dB | |
| Outer level at the pad (±400 mV sent) | ±377 mV | |
| Pulse main cursor, 1 V pulse | 0.662 V | 0.650 V |
| First post-cursor at 1 UI | 0.116 V | 0.114 V |
| Latency, pulse centre to peak | 4195 ps | 4189 ps |

# Bank: tap contacts outside their diffusion on the drain_p side

The first DRC run of the bank gave Cnt.c (activ enclosure of contact), Cnt.g2 (pSD overlap of contact), pSD.a (pSD width under 0.31 um) and NW.e (NWell enclosure of an ntap), all at the trim tiers' tap strips, on the drain_p half of every column.

- Cause: the tap procedure drew the contact row from x1 + 0.07 to x2 - 0.07, which assumes x1 < x2. On the drain_p half the ends are mirrored (x1 > x2), so the contacts ran 0.07 um past both ends of the diffusion. The strips were also 0.3 um high, under the 0.31 um that pSD.a asks.
- Fix: the tap procedure sorts the ends, draws the diffusion 0.36 um high and insets the contacts by 0.1 um.

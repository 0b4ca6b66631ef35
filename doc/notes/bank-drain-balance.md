# Bank: drain_n wired heavier than drain_p

The first capacitance extraction (`signoff extract signoff/bank_even.toml`, capacitance only) gave 23.7 fF of wiring on each slicer's drain_p against 25.4 fF on drain_n. A difference on these nodes offsets the slicer during regeneration.

- Cause: over the input quad the drain_n bar lay between the tail bar and the drain_p bar and spanned only its own devices, and it reached the drain_n trim tier through a longer jog. On the drain_n side the first code line ran 0.55 um from the drain bus join, with nothing in that place on the drain_p side.
- Fix: the tail bar runs between the two drain bars, both drain bars span the whole row, the drain_p side carries the same stubs as the drain_n jog, the tail joins the quad on the axis, and on the drain_p side each code line takes the place of the missing inverter.

The extraction after the fix gave 24.9 fF on drain_p and 25.2 fF on drain_n in every slicer, and 5.40 fF on outp against 5.43 fF on outn. With the capacitor gates later joined in metal1 along their contacts instead of by a metal2 bus, drain_p and drain_n have 22.2 fF and 22.5 fF.

With the trim capacitors later redrawn as single fingers on a short drain line (see the note on the diluted trim), the core's share of the difference stood out: drain_n had 0.27 fF more than drain_p. In the core drain_n has 0.43 fF more to tail and 0.33 fF more to its threshold input (thp) than drain_p has to tail and thn. Rather than move the quad, whose common centroid we keep, drain_p carries a 2.2 um metal1 stub under the last capacitor slot. The extraction then gives 8.13 fF on drain_p and 8.15 fF on drain_n in every slicer, and 5.38 fF on outp against 5.41 fF on outn.

With the trim capacitors drawn 0.20 um long, the stub is kept as it was, and the extraction gives 8.30 fF on drain_p and 8.32 fF on drain_n in every slicer, with outp and outn unchanged.

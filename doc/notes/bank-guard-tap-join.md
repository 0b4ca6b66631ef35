# Bank: tap contacts too close where the trim ptap joins the guard column

The first DRC run of the redrawn trim array gave Cnt.b (contact space 0.18 um) at the inner end of the ptap strip under each trim array, 0.12 um from the contacts of the guard ptap column beside the core.

- Cause: the strip began at 6.4 um from the axis, over the guard column's diffusion, and Magic placed a contact cut right at the inner end of the strip's contact area. The earlier, longer strip had the same end and passed. Magic spaces the cuts over the whole contact area, so where the end cut falls depends on the strip's length.
- Fix: the strip's contacts begin at 6.8 um, and its diffusion and metal1 still reach back to the guard column.

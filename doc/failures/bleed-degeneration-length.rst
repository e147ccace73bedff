Bleed degeneration shorter than the kit allows
==============================================

The schematic gives the bleed degeneration units (XRBA, XRBB in tia_stage and replica) l = 0.48 um. The kit's generator
refuses any res_high_po shorter than 0.5 um, and at 0.5 um Magic reported 7 errors of P+ poly.1a, "xhrpoly resistor
width < 0.35um", because the body between the heads is drawn 0.16 um shorter than l. The shortest strip without the
error is 0.51 um.

With the units drawn at 0.51 um, `signoff extract signoff/core.toml core` reports the only size mismatch on them:

    Xtia/XRBA is res_high_po W=1.38 L=0.48 in the schematic and W=1.38 L=0.51 in the layout

The schematic now gives every bleed unit 0.51 um, in the core and in the pb master alike, so the mirror ratio holds. That is
6% more degeneration than planned, which the crossing run (doc/crossings.md) covers.

Stubs that run to a trunk on their left
=======================================

With the trunks over the centre line of the rows, a pin can lie on either side of its trunk. The stub was drawn from
the pin to the trunk, and a pin lies 0.2 um left of its via1. Where the trunk was only just right of the pin (g1r of
R2, 0.04 um), the stub ended at the trunk's via2 pad and covered the via1 by 0.06 um on one side only: four errors of
met2.5. Where a gate pin was moved from the end of its bar to the crossing of its trunk, the via1 that `row` had drawn
at the end of the bar was left with no metal2 beyond its own, which gave 80 more.

Every stub now spans both the trunk's via2 pad and the pin out to 0.45 um on its right, so it covers its via1 whichever
way it runs. A moved gate pin leaves a 0.32 by 0.26 um pad of metal2 on the old via1. In the same drawing RW's vcore
stub ran 0.05 um from the vss stub at the end of R1's replica chain (met2.2); RW now sits at R1's centre height with
dnw at its top. After these fixes layout/core.tcl reports no DRC error.

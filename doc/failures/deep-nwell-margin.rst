P-well of M1 inside the deep n-well ring
========================================

The first drawing of the deep n-well gave nine errors along its top edge (`drc listall why` after layout/core.tcl): five
of "Can't overlap those layers", three of "This layer can't abut or partially overlap between subcells" and one of
nwell.5a. The box handed to `sky130::deep_nwell_draw` had its margin only at the sides, so the p-well that the generator
draws 0.265 um outside M1's guard ring reached into the n-well ring, which extends 1.03 um inside the box.

The box now keeps 2 um from both guard rings on every side, which leaves 0.7 um between each p-well and the n-well ring.
A strip of n-well 1.2 um high across the deep n-well separates the p-wells of M1 and its replica. Magic and KLayout then
report no error there, and `python3 scripts/check_dnw_tie.py` finds one deep n-well on the net dnw.

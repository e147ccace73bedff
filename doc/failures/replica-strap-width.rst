Replica straps narrower than their vias
=======================================

The first drawing with the replica's nets narrowed gave its straps and stubs 0.2 um of metal2. `drc listall why` on the
result reported 652 errors of met2.5, "Metal2 overlap of Via1 < 0.03um in one direction". Magic's via1 is 0.26 um
square, so a 0.2 um strap left the metal2 flush with the via on both long edges and never covered it by 0.03 um along a
whole edge in either direction.

The replica's straps and stubs are now 0.26 um wide, as wide as the via, and the strap running past the via gives the
enclosure along x. The next run reported no met2.5 error. The narrowest main strap stays at 0.3 um.

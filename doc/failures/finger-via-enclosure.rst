Via enclosure on the finger columns
===================================

The first run of layout/core.tcl (`magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
core.tcl` from the layout folder, with `drc listall why` on the result) reported 1888 errors of via.5a, "Metal1 overlap
of Via1 < 0.03um in one direction". The generator draws each source and drain column in metal1 0.23 um wide, while
Magic's via1 is 0.26 um square, so the column never covers the via with 0.03 um to spare on two opposite sides.

Every via1 now gets a metal1 patch 0.26 um wide and 0.06 um taller than the via, grown along the column. At the 0.44 um
pitch of the narrowest fingers, neighbouring columns still keep 0.18 um apart. The same run then reported no via.5a
error.

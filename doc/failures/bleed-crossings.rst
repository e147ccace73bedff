Bleed and booster load at the crossings
=======================================

The first crossing run (`make crossings`, on the circuits of commit 0cedf39) left the bleed M6 and its replica
32 mV inside triode at fs, 1.62 V, 85 C with high resistors, and under 50 mV of margin at three more crossings.
The bleed works within V_SG of M5, only 0.39 V at that corner, less the drop on its degeneration. At 96/1 um
and 160 uA a slow PMOS needed 0.29 V of V_DSAT, and the degeneration took another 0.13 V.

We gave the bleed a W/L of 192 at L = 0.75 (144/0.75 um, so its drain capacitance at x grows by half rather
than doubling) and halved its degeneration to two bleed units in parallel, with the master and the replica
scaled alike. The bleed then kept 93 mV or more at every crossing. A trial at 192/1 um met the margin too but
cost 13% of bandwidth at tt through the drain capacitance at x.

The same run put the booster loads M3 at 25 mV of margin at fs, 1.62 V, -40 C, where the slow PMOS has the
largest V_DSAT. We widened M3 and its master by half (180/0.5 um), which gave 57 mV there. The next crossing
run met every row at all 14 crossings (doc/crossings.md).

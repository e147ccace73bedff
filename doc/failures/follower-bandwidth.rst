Follower short of 3 GHz once drawn
==================================

The plan asks 3 GHz or more from the follower into the LA input model. The row on the block alone
(`signoff run signoff/sf_buffer.toml`, bench sf_buffer_ac) drives in from an ideal source at the Rf stage's
level and takes the bandwidth of v(out)/v(in) with hold on a second buffer's follower, as in the top.

The follower of commit 30a48d8 (120 um lvt follower, 120 um sink at 300 uA, 12 um transmission gates) gave
3.04 GHz at ss_hot on the schematic with no wiring at all, so it had no margin left for the drawing. A first
drawing with the sink at 500 uA and 8 um gates gave 3.81 GHz on the schematic and 2.69 GHz on its extraction
at ss_hot. The extraction puts about 100 fF on the follower node that the device models do not carry: the
source and drain columns of the follower couple to vdd and those of the sink to vss and nb, about 0.2 fF for
each um of width, and the follower's p-well sees its deep n-well. With a 60 um follower the drawing gave
2.75 GHz, and 3.15 GHz with its output switch shorted, so the switch and its junctions cost another 13%.

Three changes brought the drawn follower over 3 GHz:

- The sink carries more current, for the follower's transconductance.
- Both switches are NMOS only. At the output levels (0.19 to 0.87 V) a PMOS adds more capacitance than
  conduction, and the hold switch still matches the reference buffer's output switch.
- The follower is 80 um wide instead of 120 um, which takes a third of its column coupling and p-well off
  the follower node. Narrower still gained nothing, and it costs the front end's bandwidth, because the
  follower's input sets part of the peaking at y (913 MHz at 120 um, 897 MHz at 80 um and 887 MHz at
  60 um on the schematic with the 500 uA sink, ac bench at tt).

The sink rows sit right under the follower, joined by one short vertical, and out no longer crosses a PMOS
switch row (8 fF of wiring on out, against 22 fF in the first drawing).

Sink gate on nb
---------------

A 240 um sink at L = 0.5, 600 uA at tt, passed the row with 3.18 GHz at ss_hot, but it doubled the gate
load on nb. The wake-up at ss waits for nb and the lines fed from it to settle after fast ends, and the
extra gate and the sink's wiring to nb (56 fF to vss and 17 fF to the follower in each buffer) made the
outputs settle at 201 ns at ss_hot and ss_cold, 11 ns after ready (`signoff sim signoff/fienrx.toml wake`
with the drawn buffer). On the schematic the settling time at ss_hot grew with the sink's width: 139 ns at
120 um, 156 ns at 180 um and 177 ns at 240 um.

The sink is now 240 um at L = 0.35, where the kit's NMOS gives 2.4 uA/um against 2.1 uA/um at L = 0.5
(tt, 0.70 V on the gate, 0.6 V on the drain). It carries 670 uA at tt (573 to 725 uA over the corners, op
bench) with 70% of the gate area of the 600 uA sink at L = 0.5. L = 0.25 gives 1.9 uA/um, less than
either, and would need a wider sink.

With both buffers drawn, the supply current at tt is 3.20 mA (`signoff sim signoff/fienrx.toml supply
--corner tt` on commit 8740fbd), within its 5 mA.

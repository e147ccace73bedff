Leak of the idle fast path into the integrator
==============================================

In the first cut the fast transconductor's output stayed on the integrator while its tails were off. At
100 uA the op bench at tt left out 3.6 mV under ref, and at 500 uA 13 mV, with the sink 8 uA short.

Cause: with the tails off, the pair's sources float, and a path stays from vcore through the fast mirror's
diode, one pair device, the degeneration resistor and the other device into the integrator. Its
subthreshold current is tens of nA, as large as the slow pair's own 40 nA, so the integrator settled
where the two balanced instead of at y = yr.

Fix: the fast path reaches the integrator through a switch that acquire opens, with a half-size dummy on
the integrator's side. The same runs then gave 0.29 uA of rssi error at 100 uA and 0.49 uA at 500 uA.

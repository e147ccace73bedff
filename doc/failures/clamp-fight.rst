Clamp that fought the followers
===============================

The first clamp tied out and ref to a shared hold node through 2 and 4 um switches while both followers kept
driving them. During the wake-up y and yr move apart, because the replica reaches ref through its 10 ns
low-pass, and switches of a few hundred Ohm lose against two followers of about 200 Ohm each. The design
review found out and ref up to 30 mV apart at ss_cold while the clamp was on. Once the pb filter had been
added for supply rejection, the wake deck at ss_cold showed them 198 mV apart when the bleed turned on.

Two other places for the clamp failed first. Both were run as the wake deck in ngspice at ss_cold, with the
variant in place of sf_buffer.

- Switches between the followers' inputs (6 and 12 um lvt devices from y and yr to hold) must drag the
  replica's 2 pF low-pass capacitor along with y. out - ref still reached 174 mV just after release and
  118 mV when the bleed turned on. Switches strong enough to hold it would put about 100 fF on y.
- A switch in each follower's drain turned the followers off and let the sinks hold both outputs near 0 V.
  At release the followers' gates still pushed ref 0.32 V up before the sinks had current. When the clamp
  opened, the drains of the two 120 um sinks stepped by 0.25 V and kicked nb by 24 mV through their gate
  overlap, and out - ref stayed above 5 mV for 42 ns.

The clamp now cuts each output from its follower with a transmission gate (12 um lvt NMOS and 12 um PMOS,
70 to 250 Ohm over the output range) and ties out to ref through hold. Nothing drives the tied outputs, and
no follower fights another. The followers keep running, so neither the bias lines nor yr see a step when the
clamp opens. The outputs hold the level they had when the clamp closed, 0.37 V at ss_cold after the
supply ramp.

The gate's NMOS takes its gate from a local inverter of clamp. Driven from clamp_n, which rises about 0.6 ns
before clamp falls at ss_cold, it reached the followers while the tie was still closed, and out - ref reached
3.4 mV in that overlap. With the inverter the tie opens first, and the largest out - ref while clamped fell to
0.06 mV in the same run.

On the extracted core, the series gate costs about 1% of bandwidth (918 to 908 MHz at tt, 790 to 778 MHz at
ff_hot, ac bench) and 1.4 to 2.8 nA of noise (145.6 to 147.0 nA at tt). The wake bench
(`signoff sim signoff/fienrx.toml wake`) now gives clamp_mv of 0.06 to 0.14 mV at the five corners.

When pd rises, the header turns off before the sequencer's gates close the clamp, because pd's edge is slow
(about 3 ns on the header gate through one buf_2 in the bench). The outputs fall about 0.5 V in that time and
are tied near 0.07 V, up to 27 mV apart while the clamp closes. The wake bench therefore counts the clamp
after a pd pulse only from the pulse's end.

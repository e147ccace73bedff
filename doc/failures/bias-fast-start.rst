Fast start of the bias lines
============================

With the release at the worst clock phase, `signoff sim signoff/fienrx.toml wake` on commit 30a48d8 gave
ready at 189.5 ns (tt), 189.8 ns (ss_cold) and 189.3 ns (ff_hot), and settling at 170.0, 170.7 and 171.4 ns.
Settling was set by the clamp, which opened at count 15, about 169.5 ns after the release. The lines
themselves came late for three reasons, found in the same wake deck run in ngspice with bias variants in
place of the block.

- The filters were bypassed only from the first fast cycle, 20 to 30 ns after the release. Until then pb
  and pbb sat behind 25 and 5 kOhm and barely moved, and nb took the iref pin's charge through its filter.
- The pbb bypass was a 2 um pfet_01v8 with its body on vdd. At ss_cold pbb sits near 0.83 V, so the device
  was nearly off, and pbb trailed its master by 140 mV at 50 ns after the release.
- The 80 uA masters slewed pb and pbb, about 4 pF and 2 pF, only once nb had come up, and at ss_cold nb was
  still 25 to 50 mV low 40 ns after the release.

Out and ref then came within 5 mV of their final levels 115 ns (tt) and 135 ns (ss_cold) after the release.

The bypasses now close in power-down and stay closed from the release until fast falls. The window between
the release and the first fast cycle comes from hold, a node precharged in power-down and discharged by a
quarter of the nb master's current, so the block needs no other signal than pd, fast and fast_n. The pbb
bypass is a transmission gate like pb's, and both masters run at 160 uA. In the same deck out and ref came
within 5 mV at 78 ns (tt), 122 ns (ss_cold) and 60 ns (ff_hot), so the counts moved to fast 1 to 11, the
clamp opening at 13 and ready at 15.

Three intermediate designs failed.

- The bypass window was first held by an SR latch, set by fast and cleared by pd. With pd and fast low the
  latch has two stable states, and the operating point of the op deck at ss_cold settled between them with
  both outputs at 0.76 V. Every bench that starts from an operating point (op, noise, psrr, offset) would have
  seen a half-open bypass. The precharged node has one operating point, with the filters in.
- With the 20 um lvt bypass gates and half-size dummies on both sides, the charge left on pb when fast fell
  moved vcore - pb by 4.1 mV at ff_hot. The pb filter holds such a step for its 80 ns, and y followed by
  6 mV, which the clamp's opening would have passed to out. Slowing the bypass edges instead let the nb
  bypass's charge through to the pb master, and pb drifted by 13 mV. The bypasses of pb and pbb are now
  5 um devices at L = 0.15 um with no dummies, whose channel charge moves vcore - pb by 0.5 mV at ss_cold
  and 0.3 mV at ff_hot.
- A start current into a diode four times XMD's size, from the release until fast rose, set ndio 37 mV
  (ss_cold) and 54 mV (ff_hot) above its final level. The masters overshot with it, ref swung 86 and 160 mV
  the other way, and at ff_hot out and ref settled 30 ns later than without the start current. It was dropped.

With the drawn bias in fienrx.toml, `signoff sim signoff/fienrx.toml wake` on commit cb32aeb gives, in ns
from the release at the worst phase or from the end of the 5 ns pd pulse at the best phase:

=======  =====  ======  ============  ===========  ============  ==================
Corner   ready  settle  ready after   pulse ready  pulse settle  pulse ready after
=======  =====  ======  ============  ===========  ============  ==================
tt       169.4  150.0   19.4          162.0        143.0         19.0
ss_cold  169.6  150.7   18.9          162.5        143.4         19.2
ss_hot   169.6  150.4   19.2          162.4        143.2         19.2
ff_cold  169.3  149.7   19.6          161.9        142.3         19.6
ff_hot   169.2  149.6   19.6          161.7        142.2         19.5
=======  =====  ======  ============  ===========  ============  ==================

Settling is again set by the clamp's opening, now at count 13, with the lines settled 20 to 90 ns before it.

Output kick at the end of fast on the whole macro
=================================================

The bias block bypasses its filters from the release until fast falls. Each bypass device has a half-size
dummy on the filtered side, driven by the opposite phase, to take back its channel charge. bypass follows
fast_n, and bypass_n follows fast. On the whole extracted macro at tt, out and ref, which the clamp still
ties to the reference follower at that time, dipped by 5.5 mV when fast fell, against a rise of 2.4 mV on
the extracted leaves. The dip crossed the 5 mV band, so the settling figure moved from 65 to 141 ns, while
ready still rose after settling with margin.

Cause
-----

The top's wiring delays fast_n against fast. The sequencer drives fast through a buf_2 and fast_n through
an inv_1 and a buf_2, and each net carries 65 to 73 fF of wiring on the whole macro, 11 to 14 fF of it
inside the bias block and 32 fF between the two nets. fast_n rises about 0.3 ns after fast falls on the
whole macro, and at the same time as it on the leaves, where the sequencer's netlist has no wiring. In the bias block, bypass_n rises before bypass falls,
so the dummy of the nb bypass turns on while the bypass is still on. nb steps up by 5 mV and decays through
its 5 kOhm filter within a few ns, and for that time the followers' 240 um sinks pull their outputs down.
The top's coupling from fast and fast_n onto the analog nets is under 0.5 fF a net, balanced between the
two phases, and is not the path.

Runs
----

We ran the wake bench cut off at 500 ns at tt, saving fast, fast_n, the bypass nets and the bias lines, on
the extracted leaves and on the flat netlist from `signoff extract signoff/macro.toml fienrx`, on commits
d4f5b9a and 01db4ea, which draw the same layout. Three variants of the flat netlist followed the suspects.

- Unloaded: every capacitor on fast and fast_n removed.
- Uncoupled: every capacitor from fast and fast_n to in, iref, y, yr, nb, pb, pbb, vcore, the followers'
  outputs, out, ref and the bias block's inner lines removed.
- Local inverter: bypass_n made from bypass by the bias block's own gates, in place of fast and hold.

The skew is the time from bypass falling to bypass_n rising at 0.9 V, nb is its move 0.5 ns after fast
falls, and the kick is the largest move of (out + ref)/2 in the 20 ns after fast falls.

=====================  ========  ========  =======
Netlist                Skew      nb        Kick
=====================  ========  ========  =======
Extracted leaves       +89 ps    -0.8 mV   +2.4 mV
Whole macro            -329 ps   +5.1 mV   -5.5 mV
Unloaded               +70 ps    -0.6 mV   +2.4 mV
Uncoupled              -326 ps   +5.1 mV   -5.5 mV
Local inverter         +274 ps   -1.8 mV   +4.5 mV
=====================  ========  ========  =======

The kick follows the skew at 1 to 2 mV per 100 ps and changes sign with it, so an inverter from bypass to
bypass_n inside the bias block only reverses the kick. Taking the top's coupling away changes nothing.

The wake bench itself (`signoff sim crossings/macro_wake.toml wake --corner tt` on commit 01db4ea, with
-D netlist naming each variant) gives these settling figures.

=====================  ========  =====================
Netlist                Settling  Ready after settling
=====================  ========  =====================
Whole macro            140.9 ns  29.3 ns
Unloaded               65.1 ns   105.2 ns
Uncoupled              140.9 ns  29.3 ns
=====================  ========  =====================

Fix
---

We leave the layout as drawn. The skew comes from the load that both nets carry from the sequencer's corner
to the bias block and from their unequal drivers, so a shield or a moved track, which trades coupling for
load to ground, would not remove it.

The fix belongs in the bias block or the sequencer. Both phases of each bypass must switch within a few
tens of ps of each other at the bias block, whatever the top's wiring. One way is to make bypass and
bypass_n in the bias block from one of the sequencer's outputs through two paths of equal delay. The change
needs the bias, fienrx and macro configurations run again and the whole macro's wake bench
(`make macro-wake`).

Until then the wake rows hold at the five corners on the whole macro, as the table Wake-up of the whole
extracted macro shows. There the dip sets the settling figure at tt, ss_hot, ff_cold and ff_hot (140.6 to
141.7 ns), and ready follows settling by at least 29 ns after the release and 12.9 ns after the pd pulse.

Charge on the nb line after a release
=====================================

The drawn follower (670 uA sinks at L = 0.35 um) and the faster bias start (160 uA masters) were each
signed off with the other block's earlier version. Together, `signoff run signoff/fienrx.toml` on commit
59f54d6 missed the wake rows: at ss_cold out and ref settled 206 ns after the release, 36 ns after ready,
and after the 5 ns pd pulse at tt they settled 192 ns after it, 30 ns after ready.

Cause: every line starts from the 20 uA that iref delivers. In power-down nb and ndio are pulled to vss,
and at the release that current has to charge both through the bypass: 1 pF of filter capacitor, about
1.4 pF of follower sink gates, 0.5 pF of master gates and the iref pin, some 0.8 V in all. That took over
100 ns at ss_cold (nb at 0.71 V 40 ns after the release, final 0.77 V). The pb and pbb masters follow nb,
and the bleed follows pb, so y drifted long after the clamp opened. After a short pd pulse the iref pin
has not floated up to vdd, so its charge no longer helps nb up, and the tail appeared at tt as well.

Fix: XCN is gone. The 5 kOhm filter resistor works into the sink and master gates on nb, about 2 pF, which
filter the line's noise at least as well as the capacitor did. In the wake deck of that run with the
capacitor taken out of the extracted bias, out and ref settled 117 ns after the release at ss_cold and
133 ns after the pulse at tt.

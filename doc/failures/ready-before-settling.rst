Ready before the outputs settled
================================

The design review found ready 132 ns after release at ss_cold, while out and ref came within 5 mV of their
final levels only at 168.5 ns. The sequencer raised ready on the edge that opened the clamp, so the bias
lines' tail and the clamp's release both settled after it.

The clamp now cuts the outputs from their followers (see the note Clamp that fought the followers), so out
and ref reach their followers' levels when it opens. They settle when the clamp opens or when the followers
settle, whichever is later. The sequencer now counts to 17:

======  =======  =====================  ==================================
Signal  Counts   Time from release      Purpose
======  =======  =====================  ==================================
fast    1 to 12  20-30 to 140-150 ns    nb, pb and pbb filters bypassed
clamp   0 to 14  until 160-170 ns       Outputs cut from the followers
ready   17       180-190 ns             Two cycles after the clamp opens
======  =======  =====================  ==================================

The spread is the clock phase at release. A metastable first flip-flop adds one cycle, so ready comes at the
latest 200 ns after release.

fast runs to count 12 because pb and pbb track their masters only while their filters are bypassed (see the
note Wake-up tail of the pb filter). The wake deck at ss_cold, run in ngspice with transmission-gate
bypasses, settled in 174 ns with fast ending at count 12 and in 214 ns with it ending at count 10.

With the bypasses of that note, `signoff sim signoff/fienrx.toml wake` gives, in ns from release or from
the end of the 5 ns pd pulse:

=======  =====  ======  ============  ===========  ============  ==================
Corner   ready  settle  ready after   pulse ready  pulse settle  pulse ready after
=======  =====  ======  ============  ===========  ============  ==================
tt       181.8  162.8   19.0          183.9        165.6         18.3
ss_cold  182.0  163.2   18.8          184.1        165.0         19.2
ss_hot   181.8  162.7   19.1          183.9        165.8         18.2
ff_cold  181.8  162.7   19.1          183.8        165.6         18.3
ff_hot   181.7  173.5   8.1           183.7        165.7         18.0
=======  =====  ======  ============  ===========  ============  ==================

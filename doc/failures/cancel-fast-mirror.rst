Fast-path mirrors that starved the pair
=======================================

To cut the fast path's offset, its mirrors were lengthened to pfet_01v8 at L = 2 um, and its tails were
doubled to 80 uA. The loop bench with the fast path on (`signoff sim signoff/fienrx.toml cancel_loop
--corner tt --at iph=5u,100u,500u`) then crossed at 1.6 MHz at 100 uA instead of 9.7 MHz.

Cause: the mirror diodes took 1.1 V of V_SG at 80 uA, which put their drains within 0.1 V of the pair's
common source with the inputs at 1.16 V, so the pair worked in triode and lost its transconductance.

Fix: pfet_01v8_lvt mirror devices at L = 1 um. The same bench crossed at 15 MHz with 75 degrees of margin
with 2 kOhm of degeneration.

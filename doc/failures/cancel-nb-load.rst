Fast-path tails on the nb line
==============================

`signoff run signoff/fienrx.toml` on the mode's first complete sign-off missed wake_pulse_ready_after_settle
at ss_hot with cancel low (4.5 ns against 5 ns; 17.5 ns before the block was added): out and ref settled
158 ns after the end of the 5 ns pd pulse instead of 145 ns.

Cause: the cancellation block's two fast-path tails hung 32 um of gate at L = 0.5 um on nb, about 0.3 pF
more, which the 20 uA of iref charges after each release (doc/failures/nb-line-charge.rst). After a short
pulse nb starts from a partly discharged level and the extra charge shows.

Fix: the tails are 8 um at L = 0.15 um. `signoff sim signoff/fienrx.toml wake --corner ss_hot` on a copy
with that change gave 14.3 ns, and the acquiring loop still crosses at 11.5 MHz at 100 uA at tt.

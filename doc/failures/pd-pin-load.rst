Load on the pd pin
==================

`signoff run signoff/fienrx.toml` on commit 6d5f2ef missed one row: at ss_cold, out - ref reached 37 mV
while the clamp was on, right after the 5 ns pd pulse.

Cause: the header's 400 um gate hung on the pd pin itself, about 1 pF. The bench drives pd through a
sky130_fd_sc_hd__buf_2, which at ss_cold slews that load at about 0.27 V/ns, so the 5 ns pulse peaked at
1.13 V. The sequencer cleared its flip-flops only near the pulse's end, and the clamp closed just as the
outputs came out of power-down: out left its own follower for the reference one in mid-step and dipped
46 mV below ref for half a nanosecond.

Fix: an inverter from pd_n (8 and 4 um) drives the header's gate on its own node, pd_d, so the pin sees
only small gates and a short pulse reaches the sequencer at full swing.

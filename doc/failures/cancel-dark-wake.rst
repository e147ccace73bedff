Dark wake-up with cancel high
=============================

The wake bench with cancel high (`signoff sim signoff/fienrx.toml wake --corner tt --at cancel_mode=1
--at iph=0,100u`, commit 151b437) meets every release row at 100 uA (settled 150.9 ns after the release,
ready 19.0 ns later) but not in the dark: out stands 3.5 mV above ref at ready, and 15 mV after the 5 ns
pd pulse, where the bench takes its final levels, so the settling figure of the release reads 222 ns.

Cause: in the dark the sink carries almost nothing, so the loop has almost no gain, with the fast path as
without it. The fast path's own systematic offset current, from the unequal V_DS of its output mirrors,
then integrates onto the integrator for the whole of fast, until the sink's current gives the loop
enough gain to stop it, some uA later. After fast, the slow path cannot take that out within the run.

Tried at tt, each with no change in the figures: a preset level lower by a wider replica and a wider
follower diode, lvt fast mirrors at L = 2 um, and NMOS output mirrors at L = 4 um as well. Not yet tried:
a dead band or a cascoded output in the fast path, or a fast path that only acquires above a few uA of
sink current. The case stands in the pending list.

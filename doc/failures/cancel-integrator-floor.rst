Cancellation integrator that could not reach the sink's threshold
=================================================================

The first cut of the cancellation block (commit 64d7047) took its slow transconductor as an NMOS pair with
a PMOS mirror load, the integrator on the mirror's output. `signoff sim signoff/fienrx.toml op --corner tt
--at cancel_mode=1 --at iph=0` found the sink at 41 to 49 uA in the dark and out 68 to 82 mV above ref.

Cause: the output of a mirror-loaded pair cannot fall below the pair's common source. With y and yr near
1.2 V at tt, that node sat at 0.67 V, and the output side of the pair went into triode there, so both
halves carried the same current at any input difference. The sink needs about 0.45 V on its gate to carry
nothing, so in the dark the loop had no way to turn it off.

Fix: each half of the pair is mirrored to the output, one side through a further NMOS mirror, so the
integrator swings from an NMOS V_DSAT above vss to a PMOS V_DSAT under vcore. In the same run on commit
b33ec6e the sink carries 0.05 uA in the dark and rssi reads 0.05 uA.

Acquisition from a sink that is off
===================================

With the fast path alone, the wake bench with cancel high and 100 uA at tt (`signoff sim
signoff/fienrx.toml wake --corner tt --at cancel_mode=1 --at iph=100u`) left y 175 mV under yr at ready,
and out settled 222 ns after the release.

Cause: the integrator starts at vss after power-down, and the loop has no gain until the sink conducts.
Until then the fast path only ramps the integrator, at its output current over the integrator's 6 pF,
about 4 V/us, and the sink's threshold of about 0.45 V at tt was reached only when fast ended. More
current in the fast path also makes the acquiring loop faster, which the pattern-mean requirement at
wake-up limits.

Fix: a preset window from the release until fast rises, in which a source follower copies the gate
voltage of an lvt replica of half the sink onto the integrator. It only pulls up. The window first ran
from clamp and fast_n, so it opened again between fast and the clamp's opening, and there it pulled a dark
integrator up: out stood 12 mV above ref after the pd pulse in the dark at tt. A latch set by pd would
close it for good but has no defined state in the operating point of the awake benches (the op bench at
0 and 500 uA found it set, with the sink held at 3 to 4 uA). The window now closes on a node precharged
in power-down and discharged by a fraction of nb, as the bias block's hold is, which falls inside fast at
every corner and sits at vss in any operating point.

Operating point of the whole macro
==================================

The macro's AC row needs the sequencer as ready leaves it: clamp open and fast low. The first bench set
v(clamp), v(clamp_n), v(fast) and v(fast_n) by nodesets on an operating point with the clock held low.
With the sequencer routed for the counts 12, 15 and 17 that found the clamp open at all four corners (923 MHz at tt), but
once the counts moved to 11, 13 and 15 and the flow routed the sequencer again, the same nodesets left the
clamp closed at ss_cold, ss_hot and ff_hot (v(clamp) at the supply, out - ref flat), because the outputs'
nodesets do not reach the flip-flops' internal latch nodes, which decide the state.

Fix: scripts/macro_ac.py runs a transient wake-up of the whole extracted macro first, writes every node's
voltage at its end with ngspice's wrnodev, and sets all of them as nodesets of the AC run's operating point.
v(clamp) is still printed and judged, and was at most 0.1 uV at the four corners.

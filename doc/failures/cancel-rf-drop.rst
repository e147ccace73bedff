DC drop across Rf with cancel high
==================================

With cancel high the project holds the DC drop across Rf to 20 mV from 0 to 500 uA of average
photocurrent. The op bench meets it at tt, ss_cold and ff_hot and misses it at ss_hot (about 55 to
59 mV) and ff_cold (about 45 to 51 mV) at every photocurrent.

Cause: the drop is there in the dark with cancel low too (op bench with cancel low: x - y is -56 mV at
ss_hot and +50 mV at ff_cold). The bleed, a PMOS mirror of iref, and M1's current, set by R1 and the
booster's V_GS, track each other only to the resistor corner, so Rf carries their difference. The
replica carries the same difference at a quarter scale. The loop nulls y against yr, so it takes out the
photocurrent and the mismatch, and leaves both stages with the dark drop they share. Because of that
sharing rssi reads a tenth of the photocurrent within 1.2 uA at every corner, and the headroom row holds
(99 mV at ss_cold).

Attempts:

1. y against yr, as built: rssi within its rows at every corner, the drop unmet at ss_hot and ff_cold.

Not yet tried: sensing x against y would null the drop, but the sink would then also carry the dark
difference, up to 20 uA at ss_hot, which rssi would report as light, and at ff_cold it would have to
source current, which a sink cannot. A second, slow loop that trims the shared bleed from the replica's
own Rf drop would take the difference out of both stages; it needs xr and yraw brought out of the drawn
core.

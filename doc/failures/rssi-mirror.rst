Signal-strength mirror accuracy
===============================

rssi copies a tenth of the sink through an NMOS unit and a PMOS mirror into the pin. The op bench with
cancel high at 5, 100 and 500 uA showed three faults in turn.

- A pfet_01v8 mirror at L = 1 um: at ss_cold its V_SG of 1.23 V at 46 uA left the NMOS copy's drain at
  0.37 V, in triode, and rssi read 44.5 uA at 500 uA (11% low).
- An lvt mirror at L = 1 um and 2 um: the diode sat at 0.6 V of V_SD and the output at up to 1.6 V, and
  the lvt device's output conductance gave up to 25% too much at 100 uA (12.6 against 10 uA at tt).
- The NMOS copy at L = 0.5 um: its drain sits 0.9 V above the sink's at ff_hot and added 5%.

Fix: lvt mirror devices at L = 4 um under lvt cascodes whose gates come from a narrow diode at 2 uA, and
the sink and its copy at L = 1 um. On commit b33ec6e the worst errors over the five corners are 0.13 uA at
5 uA, 0.53 uA at 100 uA and 1.2 uA at 500 uA, all at ff_hot.

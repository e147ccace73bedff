* Analog chain held awake, with its detector, reference and limiting-amplifier loads

.subckt awake_chain junction out ref vdd vref well params: enable=0

* LOGIC LEVELS
* Held as the sequencer leaves them once ready is high: clamp open, fast low. The high levels are taken
* from vdd, as the sequencer's outputs would be, so that supply ripple reaches the switch gates.
Vpd pd 0 0
Vfast fast 0 0
Vfast_n fast_n vdd 0
Vclamp clamp 0 0
Vclamp_n clamp_n vdd 0
Vcancel cancel 0 {enable*vdd}

* CHAIN
Xreference iref vdd vref reference
Xdetector in junction well detector
Xdut in out ref iref pd cancel rssi fast fast_n clamp clamp_n vdd 0 fienrx_analog
Rrssi rssi 0 20k
Xla out vdd la_input
Xla_ref ref vdd la_input
.ends awake_chain

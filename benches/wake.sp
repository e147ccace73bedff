Fienrx wake-up from power-down, then a 5 ns pd pulse

.include ../circuits/fienrx.sp
.include detector.sp
.include la_input.sp
.include reference.sp

.param cj=400f
.param cancel_mode=0
.param iph=0
.param t_release=302.5n
.param t_pulse=525n

* SUPPLY AND PACKAGE
Vsupply supply 0 pwl(0 0 100n {vdd})
Rpackage supply bond 1
* The on-chip decoupling is the macro's own.
Lpackage bond vdd 1n

* REFERENCE SOURCE
* The diode's supply copies vdd on the chip's side of the package, as its output device sees it. A
* controlled source keeps the diode's 20 uA out of the package.
Evref vref 0 vdd 0 1
Xreference iref vdd vref reference

* CLOCK AND POWER-DOWN
* The release reaches the synchroniser 0.5 ns after the clock edge at 302.2 ns, so the wake-up waits
* the longest. The pulse lies between two clock edges (522.2 and 532.2 ns) and ends 2 ns before the
* second, the shortest wait.
Vclk clk_source 0 pulse(0 {vdd} 2n 200p 200p 4.8n 10n)
Vpd pd_source 0 pwl(0 0 100n {vdd} {t_release} {vdd} {t_release+200p} 0 {t_pulse} 0 {t_pulse+200p} {vdd}
+ {t_pulse+5n} {vdd} {t_pulse+5.2n} 0)
Xclk_buffer clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
Xpd_buffer pd_source 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
Vcancel cancel_source 0 {cancel_mode*vdd}
Xcancel_buffer cancel_source 0 0 vdd vdd cancel sky130_fd_sc_hd__buf_2

Xdetector in junction vdd detector
Ij vdd junction dc {iph}
Xdut in out ref iref clk pd cancel ready rssi vdd 0 fienrx
Rrssi rssi 0 20k
Xla out vdd la_input
Xla_ref ref vdd la_input

* Final levels are taken at the end of the run, long after the second wake-up, and hold for both. Settling
* is the last sample of out or ref more than 5 mV from its final level, from a release to the next pulse or
* the end. The pulse starts where pd leaves 0.1 V, because the outputs begin to fall well before pd reaches
* the logic threshold. The clamp figures cover the clamped time after the supply ramp (100 ns) up to the
* pulse, and again from the pulse's end. The common-mode move is the largest change of (out + ref)/2
* from its level 1 ns before the clamp opens, through the opening, to the end of each window.
.option klu
.control
save ready out ref pd xdut.clamp
tran 50p 850n 0 200p
wrdata wake.txt v(pd) v(ready) v(out) v(ref)

* EVENTS
meas tran released when v(pd)=0.9 fall=1
meas tran ready_at when v(ready)=0.9 rise=1 from=$&released
meas tran opened_at when v(xdut.clamp)=0.9 fall=1 from=$&released
meas tran pulse_start when v(pd)=0.1 rise=1 from=$&ready_at
meas tran pulse_end when v(pd)=0.9 fall=1 from=$&pulse_start
meas tran ready_again when v(ready)=0.9 rise=1 from=$&pulse_end
meas tran opened_again when v(xdut.clamp)=0.9 fall=1 from=$&pulse_end
meas tran out_final avg v(out) from=800n to=850n
meas tran ref_final avg v(ref) from=800n to=850n

* SETTLING
let out_outside = abs(v(out) - out_final) gt 5m
let ref_outside = abs(v(ref) - ref_final) gt 5m
let outside = (out_outside + ref_outside) gt 0
let first_window = (time ge released) * (time lt pulse_start)
let second_window = time ge pulse_end
let settled_at = vecmax(outside*first_window*time)
if settled_at lt released
  let settled_at = released
end
if settled_at gt pulse_start - 1n
  echo "settle_ns: out or ref is still more than 5 mV from its final level when the pulse starts"
end
let settled_again = vecmax(outside*second_window*time)
if settled_again lt pulse_end
  let settled_again = pulse_end
end

* CLAMP
let clamped = v(xdut.clamp) gt 0.9
let spread = abs(v(out) - v(ref))
let clamp_mv = vecmax(spread*clamped*(time ge 100n)*(time lt pulse_start))*1e3
let pulse_clamp_mv = vecmax(spread*clamped*(time ge pulse_end))*1e3

* COMMON MODE
let common = (v(out) + v(ref))/2
let before_open = opened_at - 1n
let before_open_again = opened_again - 1n
meas tran common_open find common at=$&before_open
meas tran common_open_again find common at=$&before_open_again
let common_mv = vecmax(abs(common - common_open)*(time ge before_open)*(time lt pulse_start))*1e3
let pulse_common_mv = vecmax(abs(common - common_open_again)*(time ge before_open_again))*1e3

* PULSE
let pulse_window = (time ge pulse_start) * (time le pulse_end)
let ready_in_pulse = vecmin(v(ready) + 10*(1 - pulse_window))
let pulse_ready_low = ready_in_pulse lt 0.9

let ready_ns = (ready_at - released)*1e9
let settle_ns = (settled_at - released)*1e9
let ready_after_settle_ns = ready_ns - settle_ns
let pulse_ready_ns = (ready_again - pulse_end)*1e9
let pulse_settle_ns = (settled_again - pulse_end)*1e9
let pulse_ready_after_settle_ns = pulse_ready_ns - pulse_settle_ns
echo "ready_ns = $&ready_ns"
echo "settle_ns = $&settle_ns"
echo "ready_after_settle_ns = $&ready_after_settle_ns"
echo "clamp_mv = $&clamp_mv"
echo "common_mv = $&common_mv"
echo "pulse_ready_low = $&pulse_ready_low"
echo "pulse_ready_ns = $&pulse_ready_ns"
echo "pulse_settle_ns = $&pulse_settle_ns"
echo "pulse_ready_after_settle_ns = $&pulse_ready_after_settle_ns"
echo "pulse_clamp_mv = $&pulse_clamp_mv"
echo "pulse_common_mv = $&pulse_common_mv"
.endc
.end

Fienrx wake-up with cancel high under PRBS7 light

.include ../circuits/fienrx.sp
.include detector.sp
.include la_input.sp
.include reference.sp
.include prbs7_wake.sp

.param cj=400f
.param average=100u

* SUPPLY AND PACKAGE
Vsupply supply 0 {vdd}
Rpackage supply bond 1
Lpackage bond vdd 1n

* REFERENCE SOURCE
Evref vref 0 vdd 0 1
Xreference iref vdd vref reference

* CLOCK, POWER-DOWN AND CANCEL
* The release reaches the synchroniser just after the clock edge at 102.2 ns, the longest wait. The
* pattern runs from 10 ns, so the loop acquires while the bits pass.
Vclk clk_source 0 pulse(0 {vdd} 2n 200p 200p 4.8n 10n)
Vpd pd_source 0 pwl(0 {vdd} 102.5n {vdd} 102.7n 0)
Vcancel cancel_source 0 {vdd}
Xclk_buffer clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
Xpd_buffer pd_source 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
Xcancel_buffer cancel_source 0 0 vdd vdd cancel sky130_fd_sc_hd__buf_2

* 64 ones in 127 of 40 uA make 20.16 uA of the average.
Ibase vdd junction dc {average - 20.1575u}
Xdetector in junction vdd detector
Xdut in out ref iref clk pd cancel ready rssi vdd 0 fienrx
Rrssi rssi 0 20k
Xla out vdd la_input
Xla_ref ref vdd la_input

* The DC drop across Rf is its mean over one pattern period from ready, so the bits average out.
.option klu
.control
save ready pd xdut.xanalog.xcore.x xdut.xanalog.y
tran 50p 405n 0 100p
meas tran released when v(pd)=0.9 fall=1
meas tran ready_at when v(ready)=0.9 rise=1 from=$&released
let window_end = ready_at + 127n
let drop = v(xdut.xanalog.xcore.x) - v(xdut.xanalog.y)
meas tran drop_mean avg drop from=$&ready_at to=$&window_end
let ready_ns = (ready_at - released)*1e9
let rf_drop_mv = abs(drop_mean)*1e3
echo "ready_ns = $&ready_ns"
echo "rf_drop_mv = $&rf_drop_mv"
.endc
.end

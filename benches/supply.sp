Fienrx supply current, awake and dark

.include ../circuits/fienrx.sp
.include detector.sp
.include la_input.sp
.include reference.sp

.param cj=400f
.param cancel_mode=0
.param iph=0
vdd vdd 0 {vdd}
vref vref 0 {vdd}

* REFERENCE SOURCE
Xreference iref vdd vref reference

* CLOCK AND POWER-DOWN
Vclk clk_source 0 pulse(0 {vdd} 2n 200p 200p 4.8n 10n)
Vpd pd_source 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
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

* The clock's edges are breakpoints, so steps of up to 1 ns still resolve them.
.option klu
.control
save vdd#branch ready out ref
tran 50p 400n 0 1n
meas tran ready_at when v(ready)=0.9 rise=1
meas tran idd avg i(vdd) from=300n to=400n
meas tran ready_min min v(ready) from=300n to=400n
let idd_ma = -idd*1e3
let ready_high = ready_min gt 0.9
echo "idd_ma = $&idd_ma"
echo "ready_high = $&ready_high"
.endc
.end

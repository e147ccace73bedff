Fienrx supply current in power-down, clock held

.include ../circuits/fienrx.sp
.include detector.sp
.include la_input.sp
.include reference.sp

.param cj=400f
.param cancel_mode=0
vdd vdd 0 {vdd}
vref vref 0 {vdd}

* REFERENCE SOURCE
Xreference iref vdd vref reference

* CLOCK AND POWER-DOWN
Vclk clk_run 0 pulse(0 {vdd} 202n 200p 200p 4.8n 10n 25)
Vclk_high clk_source clk_run pwl(0 0 700n 0 700.2n {vdd})
Vpd pd_source 0 pwl(0 {vdd} 200n {vdd} 200.2n 0 420n 0 420.2n {vdd})
Xclk_buffer clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
Xpd_buffer pd_source 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
Vcancel cancel_source 0 {cancel_mode*vdd}
Xcancel_buffer cancel_source 0 0 vdd vdd cancel sky130_fd_sc_hd__buf_2

Xdetector in junction vdd detector
Xdut in out ref iref clk pd cancel ready rssi vdd 0 fienrx
Rrssi rssi 0 20k
Xla out vdd la_input
Xla_ref ref vdd la_input

* The flip-flops enter power-down twice: from the reset state at the start, and from the end state of
* the counter after a full wake-up, which must have raised ready. The clock is held low after the
* second entry, then high. The clock's edges are breakpoints, so steps of up to 1 ns still resolve them.
.option klu
.control
save vdd#branch ready
tran 50p 900n 0 1n
meas tran idd_reset avg i(vdd) from=100n to=200n
meas tran ready_max max v(ready) from=400n to=420n
meas tran idd_set avg i(vdd) from=550n to=650n
meas tran idd_clock_high avg i(vdd) from=800n to=900n
let idd_ua = -idd_reset*1e6
if -idd_set*1e6 > idd_ua
  let idd_ua = -idd_set*1e6
end
if -idd_clock_high*1e6 > idd_ua
  let idd_ua = -idd_clock_high*1e6
end
let ready_high = ready_max gt 0.9
echo "idd_ua = $&idd_ua"
echo "ready_high = $&ready_high"
.endc
.end

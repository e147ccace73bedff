Fienrx transimpedance, bandwidth and high-pass corner with cancel high

.include ../circuits/fienrx.sp
.include detector.sp
.include la_input.sp
.include reference.sp
.include awake_chain.sp

.param cj=400f
.param iph=0
.param cancel_mode=1

vdd vdd 0 {vdd}
vref vref 0 {vdd}
Ij vdd junction dc {iph} ac 1
Xchain junction out ref vdd vref vdd awake_chain enable={cancel_mode}

* The loop takes the average photocurrent out below its corner, so Zt is read at 10 MHz and both
* band edges are found from that level.
.control
save out ref
ac dec 20 10 10g
let zt = vm(out)
meas ac zt_mid find zt at=10meg
let edge = zt_mid/sqrt(2)
meas ac bw when zt=edge fall=last
meas ac corner when zt=edge rise=1
let zt_dbohm = 20*log10(zt_mid)
let bw_mhz = bw/1e6
let corner_mhz = corner/1e6
echo "zt_dbohm = $&zt_dbohm"
echo "bw_mhz = $&bw_mhz"
echo "corner_mhz = $&corner_mhz"
.endc
.end

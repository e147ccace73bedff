Fienrx transimpedance and bandwidth

.include ../circuits/fienrx.sp
.include detector.sp
.include la_input.sp
.include reference.sp
.include awake_chain.sp

.param iph=0

vdd vdd 0 {vdd}
vref vref 0 {vdd}
Ij vdd junction dc {iph} ac 1
Xchain junction out ref vdd vref vdd awake_chain

.control
save out
ac dec 50 1k 10g
wrdata transimpedance.txt v(out)
let zt = vm(out)
meas ac zt_lf find zt at=1meg
let edge = zt_lf/sqrt(2)
meas ac bw when zt=edge fall=1
let zt_dbohm = 20*log10(zt_lf)
let bw_mhz = bw/1e6
echo "zt_dbohm = $&zt_dbohm"
echo "bw_mhz = $&bw_mhz"
.endc
.end

Fienrx drawn core, transimpedance and bandwidth to y

.include ../circuits/core.sp
.include ../circuits/bias.sp
.include ../circuits/sf_buffer.sp
.include ../circuits/fienrx.sp
.include detector.sp
.include la_input.sp
.include reference.sp
.include awake_chain.sp

vdd vdd 0 {vdd}
Ij vdd junction dc 0 ac 1
Xchain junction out ref vdd vdd vdd awake_chain

.control
save xchain.xdut.y
ac dec 50 1meg 10g
let zt = vm(xchain.xdut.y)
meas ac zt_lf find zt at=1meg
let edge = zt_lf/sqrt(2)
meas ac bw when zt=edge fall=1
let zt_dbohm = 20*log10(zt_lf)
let bw_mhz = bw/1e6
echo "zt_dbohm = $&zt_dbohm"
echo "bw_mhz = $&bw_mhz"
.endc
.end

Fienrx drawn core, transimpedance and bandwidth to y

.include ../circuits/core.sp
.include ../circuits/bias.sp
.include ../circuits/sf_buffer.sp
.include ../circuits/cancel.sp
.include ../circuits/fienrx.sp
.include detector.sp
.include la_input.sp
.include reference.sp
.include awake_chain.sp

vdd vdd 0 {vdd}
Ij vdd junction dc 0 ac 1
Xchain junction out ref vdd vdd vdd awake_chain

* The replica is driven at its own input, which its input capacitor loads as a quarter of the
* detector, and read before its low-pass.
Ir 0 xchain.xdut.xcore.inr dc 0 ac 0

.control
save xchain.xdut.y xchain.xdut.xcore.xreplica_yraw
ac dec 50 1meg 10g
let zt = vm(xchain.xdut.y)
meas ac zt_lf find zt at=1meg
let edge = zt_lf/sqrt(2)
meas ac bw when zt=edge fall=1
let zt_dbohm = 20*log10(zt_lf)
let bw_mhz = bw/1e6

* REPLICA
alter @ij[acmag] = 0
alter @ir[acmag] = 1
ac dec 50 1meg 10g
let zt_replica = vm(xchain.xdut.xcore.xreplica_yraw)
meas ac zt_replica_lf find zt_replica at=1meg
let edge_replica = zt_replica_lf/sqrt(2)
meas ac bw_replica when zt_replica=edge_replica fall=1
let bw_replica_mhz = bw_replica/1e6
echo "zt_dbohm = $&ac1.zt_dbohm"
echo "bw_mhz = $&ac1.bw_mhz"
echo "bw_replica_mhz = $&bw_replica_mhz"
.endc
.end

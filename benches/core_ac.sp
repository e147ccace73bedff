Fienrx drawn core, transimpedance and bandwidth to y

.include ../circuits/core.sp
.include ../circuits/bias.sp
.include ../circuits/sf_buffer.sp
.include detector.sp
.include la_input.sp
.include reference.sp

vdd vdd 0 {vdd}
vref vref 0 {vdd}
Ij vdd junction dc 0 ac 1

* LOGIC LEVELS
* Held awake with the clamp open, as after ready.
Vpd pd 0 0
Vfast fast 0 0
Vfast_n fast_n 0 {vdd}
Vclamp clamp 0 0
Vclamp_n clamp_n 0 {vdd}

* CHAIN
Xreference iref vdd vref reference
Xdetector in junction vdd detector
Xbias iref pd fast fast_n nb pb pbb vcore vdd 0 bias
Xcore in y yr pb pbb vcore 0 core
Xbuffer y out nb clamp clamp_n hold vdd 0 sf_buffer
Xbuffer_ref yr ref nb clamp clamp_n hold vdd 0 sf_buffer
Xla out vdd la_input
Xla_ref ref vdd la_input

.control
save y
ac dec 50 1meg 10g
let zt = vm(y)
meas ac zt_lf find zt at=1meg
let edge = zt_lf/sqrt(2)
meas ac bw when zt=edge fall=1
let zt_dbohm = 20*log10(zt_lf)
let bw_mhz = bw/1e6
echo "zt_dbohm = $&zt_dbohm"
echo "bw_mhz = $&bw_mhz"
.endc
.end

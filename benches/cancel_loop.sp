Fienrx cancellation loop gain with the fast path on, by a Tian probe

.include ../circuits/fienrx.sp
.include detector.sp
.include la_input.sp
.include reference.sp

.param cj=400f
.param iph=100u

* The loop is held in acquisition: fast high, as the sequencer leaves it through the first counts, and
* the bias block's filters bypassed with it.
vdd vdd 0 {vdd}
vpd pd 0 0
vfast fast 0 {vdd}
vfast_n fast_n 0 0
vclamp clamp 0 {vdd}
vclamp_n clamp_n 0 0
vcancel cancel 0 {vdd}
vref vref 0 {vdd}
Xreference iref vdd vref reference
Xdetector in junction vdd detector
Ij vdd junction dc {iph}
Xcore in y yr pb pbb vcore 0 core
Xbias iref pd fast fast_n nb pb pbb vcore vdd 0 bias
Xbuffer y out nb clamp clamp_n ref_follower out_follower pd vdd 0 sf_buffer
Xbuffer_ref yr ref nb 0 vdd ref_follower ref_follower pd vdd 0 sf_buffer
Xla out vdd la_input
Xla_ref ref vdd la_input
Rrssi rssi 0 20k

* SPLIT LOOP
Xcancel in y yr gate control cancel rssi fast fast_n pd nb vcore vdd 0 cancel
Vloop gate control dc 0 ac 0
Iloop 0 control dc 0 ac 0

.control
save all
alter @vloop[acmag] = 1
ac dec 40 1k 10g
let tv = -v(control)/v(gate)
alter @vloop[acmag] = 0
alter @iloop[acmag] = 1
ac dec 40 1k 10g
let ti = (1 + i(vloop))/(-i(vloop))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let magnitude = mag(loop)
let phase = 180/pi*cph(loop)
meas ac crossing when magnitude=1 fall=1
meas ac lag find phase when magnitude=1 fall=1
let pm_fast_deg = 180 + lag
let crossing_mhz = crossing/1e6
echo "crossing_mhz = $&crossing_mhz"
echo "pm_fast_deg = $&pm_fast_deg"
.endc
.end

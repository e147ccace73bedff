Fienrx loop gains by Tian probes

.include ../circuits/fienrx.sp
.include ../circuits/rgc.sp
.include ../circuits/tia_stage.sp
.include detector.sp
.include la_input.sp
.include reference.sp

* The split blocks are schematic, so they carry the drawn core's wiring on in, x, y, g1 and sb as
* grounded capacitors, which make takes from the extraction.
.include ../build/loop/wire_caps.sp

.param iph=0

vdd vdd 0 {vdd}
vpd pd 0 0
vfast fast 0 0
vfast_n fast_n 0 {vdd}
vclamp clamp 0 0
vclamp_n clamp_n 0 {vdd}
vref vref 0 {vdd}
Xreference iref vdd vref reference
Xdetector in junction vdd detector
Ij vdd junction dc {iph}
Xbias iref pd fast fast_n nb pb pbb vcore vdd 0 bias
Xbuffer y out nb clamp clamp_n out out_follower pd vdd 0 sf_buffer
Xla out vdd la_input

* SPLIT LOOPS
Xrgc in sense x pbb vcore 0 rgc
Xtia gate x y pb vcore 0 tia_stage
Vrgc sense in dc 0 ac 0
Irgc 0 in dc 0 ac 0
Vfb gate x dc 0 ac 0
Ifb 0 x dc 0 ac 0

.control
save all
alter @vrgc[acmag] = 1
ac dec 40 1meg 100g
let tv_rgc = -v(in)/v(sense)
alter @vrgc[acmag] = 0
alter @irgc[acmag] = 1
ac dec 40 1meg 100g
let ti_rgc = (1 + i(vrgc))/(-i(vrgc))
let t_rgc = (ac1.tv_rgc*ti_rgc - 1)/(ac1.tv_rgc + ti_rgc + 2)
let mag_rgc = mag(t_rgc)
let phase_rgc = 180/pi*cph(t_rgc)
meas ac cross_rgc when mag_rgc=1 fall=1
meas ac lag_rgc find phase_rgc when mag_rgc=1 fall=1
let pm_rgc_deg = 180 + lag_rgc
alter @irgc[acmag] = 0
alter @vfb[acmag] = 1
ac dec 40 1meg 100g
let tv_fb = -v(x)/v(gate)
alter @vfb[acmag] = 0
alter @ifb[acmag] = 1
ac dec 40 1meg 100g
let ti_fb = (1 + i(vfb))/(-i(vfb))
let t_fb = (ac3.tv_fb*ti_fb - 1)/(ac3.tv_fb + ti_fb + 2)
let mag_fb = mag(t_fb)
let phase_fb = 180/pi*cph(t_fb)
meas ac cross_fb when mag_fb=1 fall=1
meas ac lag_fb find phase_fb when mag_fb=1 fall=1
let pm_feedback_deg = 180 + lag_fb
let gain_rgc = mag(ac2.t_rgc[0])
let gain_fb = mag(t_fb[0])
echo "gain_rgc = $&gain_rgc"
echo "gain_fb = $&gain_fb"
echo "pm_rgc_deg = $&ac2.pm_rgc_deg"
echo "pm_feedback_deg = $&pm_feedback_deg"
.endc
.end

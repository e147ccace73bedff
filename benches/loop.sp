Fienrx loop gains by Tian probes

.include ../circuits/fienrx.sp
.include ../circuits/rgc.sp
.include ../circuits/tia_stage.sp
.include ../circuits/replica.sp
.include detector.sp
.include la_input.sp
.include reference.sp

* The split blocks are schematic, so they carry the drawn core's wiring on in, x, y, g1 and sb and on
* the replica's inr, xr, yraw, g1r and sbr as grounded capacitors, which make takes from the extraction.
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
Xbuffer y out nb clamp clamp_n ref_follower out_follower pd vdd 0 sf_buffer
Xbuffer_ref yr ref nb 0 vdd ref_follower ref_follower pd vdd 0 sf_buffer
Xla out vdd la_input
Xla_ref ref vdd la_input

* SPLIT LOOPS
Xrgc in sense x pbb vcore 0 rgc
Xtia gate x y pb vcore 0 tia_stage
Xreplica inr sense_r xr gate_r yr pb pbb vcore 0 replica
Vrgc sense in dc 0 ac 0
Irgc 0 in dc 0 ac 0
Vfb gate x dc 0 ac 0
Ifb 0 x dc 0 ac 0
Vrgc_r sense_r inr dc 0 ac 0
Irgc_r 0 inr dc 0 ac 0
Vfb_r gate_r xr dc 0 ac 0
Ifb_r 0 xr dc 0 ac 0

* Each loop takes two AC runs, one driven by its voltage probe and one by its current probe, and is
* closed again before the next.
.control
save all

* RGC LOOP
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
let gain_rgc = mag(t_rgc[0])
alter @irgc[acmag] = 0

* FEEDBACK LOOP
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
let gain_fb = mag(t_fb[0])
alter @ifb[acmag] = 0

* REPLICA RGC LOOP
alter @vrgc_r[acmag] = 1
ac dec 40 1meg 100g
let tv_rgc_r = -v(inr)/v(sense_r)
alter @vrgc_r[acmag] = 0
alter @irgc_r[acmag] = 1
ac dec 40 1meg 100g
let ti_rgc_r = (1 + i(vrgc_r))/(-i(vrgc_r))
let t_rgc_r = (ac5.tv_rgc_r*ti_rgc_r - 1)/(ac5.tv_rgc_r + ti_rgc_r + 2)
let mag_rgc_r = mag(t_rgc_r)
let phase_rgc_r = 180/pi*cph(t_rgc_r)
meas ac cross_rgc_replica when mag_rgc_r=1 fall=1
meas ac lag_rgc_r find phase_rgc_r when mag_rgc_r=1 fall=1
let pm_rgc_replica_deg = 180 + lag_rgc_r
let gain_rgc_replica = mag(t_rgc_r[0])
alter @irgc_r[acmag] = 0

* REPLICA FEEDBACK LOOP
alter @vfb_r[acmag] = 1
ac dec 40 1meg 100g
let tv_fb_r = -v(xr)/v(gate_r)
alter @vfb_r[acmag] = 0
alter @ifb_r[acmag] = 1
ac dec 40 1meg 100g
let ti_fb_r = (1 + i(vfb_r))/(-i(vfb_r))
let t_fb_r = (ac7.tv_fb_r*ti_fb_r - 1)/(ac7.tv_fb_r + ti_fb_r + 2)
let mag_fb_r = mag(t_fb_r)
let phase_fb_r = 180/pi*cph(t_fb_r)
meas ac cross_feedback_replica when mag_fb_r=1 fall=1
meas ac lag_fb_r find phase_fb_r when mag_fb_r=1 fall=1
let pm_feedback_replica_deg = 180 + lag_fb_r
let gain_feedback_replica = mag(t_fb_r[0])

echo "gain_rgc = $&ac2.gain_rgc"
echo "gain_fb = $&ac4.gain_fb"
echo "gain_rgc_replica = $&ac6.gain_rgc_replica"
echo "gain_feedback_replica = $&gain_feedback_replica"
echo "pm_rgc_deg = $&ac2.pm_rgc_deg"
echo "pm_feedback_deg = $&ac4.pm_feedback_deg"
echo "pm_rgc_replica_deg = $&ac6.pm_rgc_replica_deg"
echo "pm_feedback_replica_deg = $&pm_feedback_replica_deg"
.endc
.end

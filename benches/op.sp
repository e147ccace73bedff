Fienrx operating point and headroom

.include ../circuits/fienrx.sp
.include ../circuits/rgc.sp
.include ../circuits/tia_stage.sp
.include ../circuits/replica.sp
.include ../build/op/named_blocks.sp
.include detector.sp
.include la_input.sp
.include reference.sp

* Extraction renumbers devices, so this deck builds the chain from the schematic blocks of the core, and
* from copies of the follower and bias schematics that make writes under other names, to reach each
* device by name. Extraction adds only capacitance, so the operating point is
* the same.
.param cj=400f
.param iph=0
.param cancel_mode=0
vdd vdd 0 {vdd}
vpd pd 0 0
vfast fast 0 0
vfast_n fast_n vdd 0
vclamp clamp 0 0
vclamp_n clamp_n vdd 0
vcancel cancel 0 {cancel_mode*vdd}
Xreference iref vdd vdd reference
Xdetector in junction vdd detector
Ij vdd junction dc {iph}
Xrgc in in x pbb vcore 0 rgc
Xtia x x y pb vcore 0 tia_stage
Xreplica inr inr xr xr yr pb pbb vcore 0 replica
Xcancel in y yr control control cancel rssi fast fast_n pd nb vcore vdd 0 cancel
Rrssi rssi 0 20k
Xbuffer y out nb clamp clamp_n ref_follower out_follower pd vdd 0 sf_buffer_named
Xbuffer_ref yr ref nb 0 vdd ref_follower ref_follower pd vdd 0 sf_buffer_named
Xbias iref pd fast fast_n nb pb pbb vcore vdd 0 bias_named
Xla out vdd la_input
Xla_ref ref vdd la_input

* The margin of a device is |V_DS| - |V_DSAT|. The log lists every device; headroom_mv is the smallest.
.control
op
let headroom = 10
foreach device xrgc.xm1.msky130_fd_pr__nfet_01v8_lvt xrgc.xm2.msky130_fd_pr__nfet_01v8_lvt xrgc.xm3.msky130_fd_pr__pfet_01v8_lvt xtia.xm5.msky130_fd_pr__pfet_01v8_lvt xtia.xm6.msky130_fd_pr__pfet_01v8_lvt xreplica.xm1.msky130_fd_pr__nfet_01v8_lvt xreplica.xm2.msky130_fd_pr__nfet_01v8_lvt xreplica.xm3.msky130_fd_pr__pfet_01v8_lvt xreplica.xm5.msky130_fd_pr__pfet_01v8_lvt xreplica.xm6.msky130_fd_pr__pfet_01v8_lvt xbuffer.xm7.msky130_fd_pr__nfet_01v8_lvt xbuffer.xm8.msky130_fd_pr__nfet_01v8 xbuffer_ref.xm7.msky130_fd_pr__nfet_01v8_lvt xbuffer_ref.xm8.msky130_fd_pr__nfet_01v8 xbias.xmn1.msky130_fd_pr__nfet_01v8 xbias.xmn2.msky130_fd_pr__nfet_01v8 xcancel.xmz.msky130_fd_pr__nfet_01v8
  let vds = abs(@m.{$device}[vds])
  let vdsat = abs(@m.{$device}[vdsat])
  let margin = vds - vdsat
  let margin_mv = margin*1e3
  let id_ua = abs(@m.{$device}[id])*1e6
  echo "device $device: margin $&margin_mv mV, current $&id_ua uA"
  if margin < headroom
    let headroom = margin
  end
end
let headroom_mv = headroom*1e3

* BRANCH CURRENTS
* scripts/check_density.py reads these lines, with the currents above, at ff_hot.
foreach device xbias.xmh.msky130_fd_pr__pfet_01v8_hvt xbias.xmd.msky130_fd_pr__nfet_01v8 xbias.xmp1.msky130_fd_pr__pfet_01v8_lvt xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt
  let id_ua = abs(@m.{$device}[id])*1e6
  echo "device $device: current $&id_ua uA"
end
echo "levels: in $&v(in) V, x $&v(x) V, y $&v(y) V, out $&v(out) V, ref $&v(ref) V, iref $&v(iref) V"
let rp_na = abs(v(xdetector.vp) - v(xdetector.blocked))/100e3*1e9
echo "detector Rp current $&rp_na nA"
let iref_ua = abs(@m.xbias.xmd.msky130_fd_pr__nfet_01v8[id])*1e6
echo "reference current $&iref_ua uA at iref $&v(iref) V"

* CANCELLATION
let rf_drop_mv = abs(v(x) - v(y))*1e3
let sink_ua = abs(@m.xcancel.xmz.msky130_fd_pr__nfet_01v8[id])*1e6
let rssi_ua = v(rssi)/20e3*1e6
let rssi_error_ua = abs(rssi_ua - @ij[dc]*1e5)
echo "cancellation: control $&v(control) V, sink $&sink_ua uA"
echo "headroom_mv = $&headroom_mv"
echo "rf_drop_mv = $&rf_drop_mv"
echo "rssi_ua = $&rssi_ua"
echo "rssi_error_ua = $&rssi_error_ua"
.endc
.end

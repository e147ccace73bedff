Fienrx operating point and headroom

.include ../circuits/fienrx.sp
.include detector.sp
.include la_input.sp
.include reference.sp
.include awake_chain.sp

.param cj=400f
vdd vdd 0 {vdd}
vref vref 0 {vdd}
Ij vdd junction dc 0
Xchain junction out ref vdd vref vdd awake_chain

* The margin of a device is |V_DS| - |V_DSAT|. The log lists every device; headroom_mv is the smallest.
.control
op
let headroom = 10
foreach device xcore.xrgc.xm1.msky130_fd_pr__nfet_01v8_lvt xcore.xrgc.xm2.msky130_fd_pr__nfet_01v8_lvt xcore.xrgc.xm3.msky130_fd_pr__pfet_01v8_lvt xcore.xtia.xm5.msky130_fd_pr__pfet_01v8_lvt xcore.xtia.xm6.msky130_fd_pr__pfet_01v8_lvt xcore.xreplica.xm1.msky130_fd_pr__nfet_01v8_lvt xcore.xreplica.xm2.msky130_fd_pr__nfet_01v8_lvt xcore.xreplica.xm3.msky130_fd_pr__pfet_01v8_lvt xcore.xreplica.xm5.msky130_fd_pr__pfet_01v8_lvt xcore.xreplica.xm6.msky130_fd_pr__pfet_01v8_lvt xbuffer.xm7.msky130_fd_pr__nfet_01v8_lvt xbuffer.xm8.msky130_fd_pr__nfet_01v8 xbuffer_ref.xm7.msky130_fd_pr__nfet_01v8_lvt xbuffer_ref.xm8.msky130_fd_pr__nfet_01v8 xbias.xmn1.msky130_fd_pr__nfet_01v8 xbias.xmn2.msky130_fd_pr__nfet_01v8
  let vds = abs(@m.xchain.xdut.{$device}[vds])
  let vdsat = abs(@m.xchain.xdut.{$device}[vdsat])
  let margin = vds - vdsat
  let margin_mv = margin*1e3
  let id_ua = abs(@m.xchain.xdut.{$device}[id])*1e6
  echo "device $device: margin $&margin_mv mV, current $&id_ua uA"
  if margin < headroom
    let headroom = margin
  end
end
let headroom_mv = headroom*1e3
echo "levels: in $&v(xchain.in) V, x $&v(xchain.xdut.xcore.x) V, y $&v(xchain.xdut.y) V, out $&v(out) V, ref $&v(ref) V, iref $&v(xchain.iref) V"
let rp_na = abs(v(xchain.xdetector.vp) - v(xchain.xdetector.blocked))/100e3*1e9
echo "detector Rp current $&rp_na nA"
let iref_ua = abs(@m.xchain.xdut.xbias.xmd.msky130_fd_pr__nfet_01v8[id])*1e6
echo "reference current $&iref_ua uA at iref $&v(xchain.iref) V"
echo "headroom_mv = $&headroom_mv"
.endc
.end

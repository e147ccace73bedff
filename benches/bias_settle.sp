Fienrx bias lines alone, release from power-down to settled lines

.include ../circuits/bias.sp
.include reference.sp

.param t_release=100n
.param t_fast=130n
.param t_slow=240n

vdd vdd 0 {vdd}
Xreference iref vdd vdd reference

* CONTROLS
* fast rises 30 ns after the release and falls 140 ns after it, as the sequencer drives it when pd
* falls just after a clock edge.
Vpd pd 0 pwl(0 {vdd} {t_release} {vdd} {t_release+200p} 0)
Vfast fast 0 pwl(0 0 {t_fast} 0 {t_fast+200p} {vdd} {t_slow} {vdd} {t_slow+200p} 0)
Vfast_n fast_n 0 pwl(0 {vdd} {t_fast} {vdd} {t_fast+200p} 0 {t_slow} 0 {t_slow+200p} {vdd})

Xdut iref pd fast fast_n nb pb pbb vcore vdd 0 bias

* LOADS
* Gates of the two follower sinks on nb, of the bleed and booster supplies with their replicas on pb
* and pbb, and the rest of the core's current and capacitance on vcore.
XMsink vdd nb 0 0 sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=120 ad=34.8 as=35.96 pd=240 ps=284
XMbleed 0 pb vcore vcore sky130_fd_pr__pfet_01v8_lvt w=180 l=0.75 nf=45 ad=26.1 as=27.55 pd=270 ps=275
XMbooster 0 pbb vcore vcore sky130_fd_pr__pfet_01v8_lvt w=225 l=0.5 nf=90 ad=32.6 as=33.35 pd=405 ps=410
XRcore vcore 0 0 sky130_fd_pr__res_high_po_2p85 l=8
XCcore vcore 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Final levels are taken at the end of the run. pb is judged by its source-gate voltage from vcore,
* which is what the bleed sees. Settling is the last sample of either line more than 1% from its final
* level after the release, through the end of fast.
.control
save nb pb vcore pd
tran 50p 400n 0 200p
meas tran released when v(pd)=0.9 fall=1
meas tran nb_final avg v(nb) from=380n to=400n
let sg = v(vcore) - v(pb)
meas tran sg_final avg sg from=380n to=400n
let nb_outside = abs(v(nb) - nb_final) gt 0.01*nb_final
let sg_outside = abs(sg - sg_final) gt 0.01*sg_final
let outside = (nb_outside + sg_outside) gt 0
let settled_at = vecmax(outside*(time ge released)*time)
if settled_at lt released
  let settled_at = released
end
let settle_ns = (settled_at - released)*1e9
echo "levels: nb $&nb_final V, vcore - pb $&sg_final V"
echo "settle_ns = $&settle_ns"
.endc
.end

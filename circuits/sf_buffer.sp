* Source-follower output buffer with clamp

.subckt sf_buffer in out nb clamp clamp_n hold follower pd vdd vss

* FOLLOWER
XM7 vdd in follower follower sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=80 ps=95.22 ; lvt in an isolated p-well, body on its source: the least V_GS, so a one at ss_cold still leaves the sink in saturation
XM8 follower nb vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.35 nf=120 ad=34.8 as=35.38 pd=240 ps=279.58 ; 670 uA at tt for 3 GHz into the LA input at ss_hot; L = 0.35 gives more uA/um than the master at L = 0.5, so nb carries less gate, which it must settle at wake-up

* OUTPUT SWITCH
* While the clamp is on, out is cut from its follower and tied to hold, which the top joins to the
* reference buffer's follower. ref reaches that node through the reference buffer's own output switch,
* which is the same device as the hold switch here, with the same gate drive, so out and ref lag the
* reference follower equally while it slews after release. NMOS alone: a PMOS would add more
* capacitance than conduction at the output levels.
XM9 out open follower vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* HOLD SWITCH
XM10 out shut hold vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* SWITCH GATES
* The clamp engages at once and lets go slowly and in order: open rises over about a nanosecond
* through a weak device, and only once it is high does shut fall, again through weak devices. The
* output switch is on before the hold switch lets go, and each channel's charge leaves slowly into a
* node that a follower holds. XM13 and XM14 hold open high as firmly as XM16 and XM17 hold shut, so
* the reference buffer's output switch and the hold switch here see equal gate drive at release.
XM11 open clamp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58               ; slow release
XM12 open clamp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM13 open shut open_stack vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM14 open_stack clamp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM16 shut clamp_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM17 shut open vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           ; wide, so shut falls only once open is well up
XM18 shut open shut_stack vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; slow release
XM19 shut_stack clamp_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* POWER-DOWN LEVEL
XM15 follower pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; the sink is off in power-down, so this holds both outputs at vss rather than leaving them floating

.ends sf_buffer
